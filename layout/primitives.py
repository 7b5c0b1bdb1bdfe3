import math

import klayout.db as db


LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
          "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
          "lvtn": (125, 44)}
METALS = ["li", "met1", "met2", "met3", "met4"]
# cut between METALS[i] and METALS[i+1]: (layer, size, space, enclosure kept on every side)
CUTS = [("mcon", 170, 190, 60), ("via", 150, 170, 85), ("via2", 200, 200, 85), ("via3", 200, 200, 90)]

ly = db.Layout()
ly.dbu = 0.001                      # all coordinates below are integer nm on the 5 nm grid
LI = {k: ly.layer(*v) for k, v in LAYERS.items()}


def nm(um):
    v = int(round(um * 1000))
    assert v % 5 == 0, f"{um} um is off the 5 nm grid"
    return v


def g5(v):                          # snap a computed nm value down to the grid
    return int(math.floor(v / 5.0)) * 5


class Block:
    """A cell with named terminals: pins[net] = [(layer, Box)] in the cell's coordinates."""

    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.pins = {}

    def rect(self, layer, x0, y0, x1, y1, net=None):
        b = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(LI[layer]).insert(b)
        if net:
            self.pins.setdefault(net, []).append((layer, b))
        return b

    def cuts(self, layer, box, size, space, enc):
        """An array of square cuts centred in box, kept enc inside it."""
        nx = max(1, (box.width() - 2 * enc + space) // (size + space))
        ny = max(1, (box.height() - 2 * enc + space) // (size + space))
        sx = g5(box.left + (box.width() - (nx * size + (nx - 1) * space)) / 2)
        sy = g5(box.bottom + (box.height() - (ny * size + (ny - 1) * space)) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.cell.shapes(LI[layer]).insert(db.Box(x, y, x + size, y + size))

    def stack(self, box, lo, hi, net=None):
        """Pads on every metal from lo to hi over box, and the cuts between them."""
        i0, i1 = METALS.index(lo), METALS.index(hi)
        for i in range(i0, i1 + 1):
            self.rect(METALS[i], box.left, box.bottom, box.right, box.top, net if i == i1 else None)
        for i in range(i0, i1):
            self.cuts(*CUTS[i][:1], box, *CUTS[i][1:])



# MOS rows. A row is one diffusion strip of fingers; regions[i] is the net of the diffusion
# between finger i-1 and finger i. Regions are 0.29 um long (licon 0.17, 0.06 to the gate).
SD, BAND = 290, 1000            # contacted diffusion length; gate band height between rows
GAP_DIFF = 300                  # a break in a row's diffusion (difftap.3: 0.27 um)


def licon_column(n_len, start_pad=60):
    """Centres (from 0) of a column of 0.17 um contacts along n_len nm, kept start_pad inside."""
    n = max(1, (n_len - 2 * start_pad - 170) // 340 + 1)
    span = 170 + (n - 1) * 340
    s = g5((n_len - span) / 2)
    return [s + 85 + k * 340 for k in range(n)]


def row_positions(regs, l):
    """Left edges of a row's regions and of its fingers. A None in regs breaks the diffusion there
    (GAP_DIFF), so that the regions on either side may be different nets."""
    xs, fins, x, brk = [], [], 0, False
    for net in regs:
        if net is None:
            brk = True
            continue
        if xs:
            x += SD + (GAP_DIFF if brk else l)
            if not brk:
                fins.append(x - l)
        xs.append(x)
        brk = False
    return xs, fins


def gate_bar(b, first, last, yc, half=165):
    """A poly bar from first to last at height yc, widened to 2 * half where it is too short for a
    contact, with a row of contacts, li and mcons; returns the x extent of its li."""
    if last - first < 330:
        first, last = (first + last) // 2 - half, (first + last) // 2 + half
    b.rect("poly", first, yc - 165, last, yc + 165)
    n = max(1, (last - first - 160 - 170) // 340 + 1)
    s = g5(first + (last - first - (170 + (n - 1) * 340)) / 2)
    for k in range(n):
        b.rect("licon", s + k * 340, yc - 85, s + k * 340 + 170, yc + 85)
    b.rect("li", s - 80, yc - 85, s + (n - 1) * 340 + 250, yc + 85)
    b.cuts("mcon", db.Box(s - 80, yc - 85, s + (n - 1) * 340 + 250, yc + 85), 170, 190, 0)
    return s - 80, s + (n - 1) * 340 + 250


def dummy_tie(b, x, l, xo, y):
    """The gate of a dummy finger at x tied in li to the region centred at xo, by a poly stub
    0.33 um high from y."""
    xc = x + l // 2
    b.rect("poly", xc - max(135, l // 2), y, xc + max(135, l // 2), y + 330)
    b.rect("licon", xc - 85, y + 80, xc + 85, y + 250)
    b.rect("li", min(xo, xc) - 85, y, max(xo, xc) + 85, y + 330)


def mos_rows(name, typ, wf, l, rows, dummies=True, both=False):
    """Rows of fingers stacked upwards with a gate band under each row (and one over the top row when
    both ends are contacted). Every gate is one net; dummies (gate, drain and source on the row's
    end net) close each row. Returns the block and per-row geometry for the caller's buses."""
    b = Block(name)
    nreg = len(rows[0])
    assert all(len(r) == nreg for r in rows), "rows of one array have equal finger counts"
    if dummies:
        rows = [[r[0]] + list(r) + [r[-1]] for r in rows]
    xs, fins = row_positions(rows[0], l)
    assert all(row_positions(r, l) == (xs, fins) for r in rows), "rows of one array break alike"
    nfin = len(fins)
    ldiff = xs[-1] + SD
    imp = "nsdm" if typ == "nfet" else "psdm"
    geo = []
    cy = licon_column(wf)
    for ri, regs in enumerate(rows):
        regs = [n for n in regs if n is not None]
        y0 = ri * (wf + BAND)
        x0 = 0
        for k in range(1, len(xs) + 1):         # one diffusion between breaks
            if k == len(xs) or xs[k - 1] + SD not in fins:
                b.rect("diff", x0, y0, xs[k - 1] + SD, y0 + wf)
                x0 = xs[k] if k < len(xs) else x0
        b.rect(imp, -125, y0 - 125, ldiff + 125, y0 + wf + 125)
        li0, li1 = y0 + cy[0] - 85 - 80, y0 + cy[-1] + 85 + 80
        if li1 - li0 < 500:
            li0, li1 = g5((li0 + li1) / 2 - 250), g5((li0 + li1) / 2 + 250)
        strips = []
        for i, net in enumerate(regs):
            xc = xs[i] + SD // 2
            for c in cy:
                b.rect("licon", xc - 85, y0 + c - 85, xc + 85, y0 + c + 85)
            b.rect("li", xc - 85, li0, xc + 85, li1)
            strips.append((xc, net))
        # gate fingers
        top_row = ri == len(rows) - 1
        over = dummies and nfin == 3        # one finger between dummies: their ties go over the row
        for j in range(nfin):
            x = fins[j]
            dummy = dummies and (j == 0 or j == nfin - 1)
            ybot = y0 - 640 if dummy else y0 - 485
            if dummy and over:
                ybot, ytop = y0 - 130, y0 + wf + 640
            elif dummy or (top_row and not both):
                ytop = y0 + wf + 130
            elif top_row:
                ytop = y0 + wf + 485
            else:
                ytop = y0 + wf + BAND - 485
            b.rect("poly", x, ybot, x + l, ytop)
            if dummy:   # tie the dummy's gate to its outer region (li), in the band under the row
                xc = x + l // 2
                yt0 = y0 + wf + 310 if over else y0 - 640
                xo = strips[0][0] if j == 0 else strips[-1][0]
                dummy_tie(b, x, l, xo, yt0)
                yt1 = yt0 + 330
                if over:
                    b.rect("li", xo - 85, li1 - 10, xo + 85, yt1)
                    b.rect("npc", xc - 270, yt0 - 20, xc + 270, yt1 + 20)
                else:
                    b.rect("li", xo - 85, y0 - 640, xo + 85, li0 + 10)
        # gate bar in the band under the row, and over the top row if both ends are contacted
        first = fins[1 if dummies else 0]
        last = fins[-2 if dummies else -1] + l
        bars = [y0 - 320]
        if top_row and both:
            bars.append(y0 + wf + 320)
        for yc in bars:
            li_a, li_b = gate_bar(b, first, last, yc, 135 if over else 165)
            b.rect("met1", li_a - 60, yc - 115, li_b + 60, yc + 115)
            bar_m1 = (li_a - 60, li_b + 60)
        # npc over the poly contacts of the band under the row (and over the top)
        if last - first < 330:
            first, last = (first + last) // 2 - 165, (first + last) // 2 + 165
        nx0 = (SD + l // 2 - 235) if dummies else first - 100
        nx1 = (ldiff - SD - l // 2 + 235) if dummies else last + 100
        b.rect("npc", nx0, y0 - 660, nx1, y0 - 135)
        if top_row and both:
            b.rect("npc", first - 100, y0 + wf + 135, last + 100, y0 + wf + 505)
        geo.append(dict(y0=y0, li=(li0, li1), strips=strips, bars=bars, bar_m1=bar_m1))
    return b, dict(pitch=SD + l, ldiff=ldiff, wf=wf, rows=geo, imp=imp)


def sd_strip(b, xc, y0, y1):
    """met1 over a region's li strip from y0 to y1, with mcons where the li is."""
    b.rect("met1", xc - 130, y0, xc + 130, y1)


def tap_strip(b, typ, x0, y0, x1, y1, net):
    """A substrate (ptap, for nfet) or well (ntap, for pfet) tap with li, mcon and met1 over it."""
    b.rect("tap", x0, y0, x1, y1)
    b.rect("psdm" if typ == "nfet" else "nsdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    horiz = (x1 - x0) > (y1 - y0)
    if horiz:
        yc = (y0 + y1) // 2
        for c in licon_column(x1 - x0, 120):
            b.rect("licon", x0 + c - 85, yc - 85, x0 + c + 85, yc + 85)
        b.rect("li", x0 + 40, yc - 85, x1 - 40, yc + 85)
        b.cuts("mcon", db.Box(x0 + 40, yc - 85, x1 - 40, yc + 85), 170, 190, 60)
        return b.rect("met1", x0 + 40, yc - 130, x1 - 40, yc + 130, net)
    xc = (x0 + x1) // 2
    for c in licon_column(y1 - y0, 120):
        b.rect("licon", xc - 85, y0 + c - 85, xc + 85, y0 + c + 85)
    b.rect("li", xc - 85, y0 + 40, xc + 85, y1 - 40)
    b.cuts("mcon", db.Box(xc - 85, y0 + 40, xc + 85, y1 - 40), 170, 190, 60)
    return b.rect("met1", xc - 130, y0 + 40, xc + 130, y1 - 40, net)


def mcons_on_strips(b, g, y0, y1):
    for (xc, net) in g["strips"]:
        b.cuts("mcon", db.Box(xc - 85, max(y0, g["li"][0]), xc + 85, min(y1, g["li"][1])), 170, 190, 60)



def swap_descent(seq, cost):
    """Swaps unequal pairs of seq in place while a swap lowers cost(seq); returns the last cost."""
    best = cost(seq)
    improved = True
    while improved:
        improved = False
        for a in range(len(seq)):
            for b_ in range(a + 1, len(seq)):
                if seq[a] != seq[b_]:
                    seq[a], seq[b_] = seq[b_], seq[a]
                    c = cost(seq)
                    if c < best - 1e-9:
                        best, improved = c, True
                    else:
                        seq[a], seq[b_] = seq[b_], seq[a]
    return best


def gate_feed(blk, rb, gsp, net):
    """R_b left of the gate spine gsp: its top head joins the spine in met1, and its foot rises on
    met3 to a stub of net ('up:<net>'). Returns R_b's left edge."""
    rbb = bb(rb)
    xr = gsp.left - 1500 - rbb.right
    pr = place(blk, rb, xr, (gsp.bottom + gsp.top) // 2 + 300 - rbb.top)
    ha, hb = pr["a"][0][1], pr["b"][0][1]
    blk.rect("met1", ha.left, ha.top - 600, gsp.left + 10, ha.top - 370)
    foot = db.Box(hb.left - 175, hb.bottom, hb.right + 175, hb.bottom + 600)
    blk.stack(foot, "met1", "met3")
    blk.pins.setdefault("up:" + net, []).append(("met3", foot))
    return xr + rbb.left


def damper_column(blk, ro, co, wco, lco, xc, y_out, x_out, vss):
    """The output's RO-CO column centred on xc. RO stands upright with its top head under the out
    strip (whose bottom is y_out), joined to it from x_out on met3; its bottom head rises to met4
    (xo) and drops to CO's top plate. CO's bottom plate goes on down as a 4 um met3 tail over a
    substrate tap, a stub of vss ('up:<vss>')."""
    p_ro = place(blk, ro, xc, y_out - 400 - ro.pins["b"][0][1].top)
    ra, rb_ = p_ro["a"][0][1], p_ro["b"][0][1]
    blk.stack(ra, "met1", "met3")
    blk.rect("met3", x_out - 10, ra.bottom, ra.right, ra.top)
    blk.stack(rb_, "met1", "met4")
    p_co = place(blk, co, xc - wco // 2, rb_.bottom - GAP_MIM - 140 - lco)
    cob, cot = p_co["bot"][0][1], p_co["top"][0][1]
    blk.rect("met4", xc - 1500, cot.top - 1500, xc + 1500, rb_.bottom + 10)
    tail = blk.rect("met3", xc - 2000, cob.bottom - 3000, xc + 2000, cob.bottom + 10)
    t = tap_strip(blk, "nfet", xc - 1800, tail.bottom + 1000, xc + 1800, tail.bottom + 1410, None)
    blk.stack(db.Box(t.left, t.center().y - 300, t.right, t.center().y + 300), "met1", "met3")
    blk.pins.setdefault("up:" + vss, []).append(("met3", db.Box(tail.left, tail.bottom, tail.right,
                                                                  tail.bottom + 600)))


def stubs(top, ups):
    """A met3 stub from each foot to its net's track, with the vias onto the track."""
    for (n, f, track) in ups:
        a, c = track[n]
        if f.bottom > c:
            top.rect("met3", f.left, a, f.right, f.bottom + 10)
        else:
            top.rect("met3", f.left, f.top - 10, f.right, c)
        top.cuts("via2", db.Box(f.left, a, f.right, c), 200, 200, 85)


def interdigitate(devs, source):
    """Drain regions of several devices sharing a source net and a gate, spread along one row.
    devs: [(drain net, fingers)]. Returns the region list (len = total fingers + 1).
    An inner drain region serves two fingers, an end drain region one: all-even counts give
    S D S ... S; two odd counts take the two ends (D S ... S D); one odd count takes one end.
    The inner regions are then dealt out, and swapped while that brings every device's centroid
    nearer the row's centre."""
    odd = [d for d, n in devs if n % 2]
    assert len(odd) <= 2, "at most two devices of an interdigitated row may have odd finger counts"
    seq = []
    for d, n in devs:
        seq += [d] * ((n - (1 if d in odd else 0)) // 2)

    def regions(seq):
        r = ([odd[0], source] if odd else [source])
        for d in seq:
            r += [d, source]
        return r + [odd[1]] if len(odd) == 2 else r

    def cost(seq):
        r = regions(seq)
        nf = len(r) - 1
        c = 0.0
        for d, n in devs:                               # fingers of d: those beside its regions
            f = [j for j in range(nf) if r[j] == d or r[j + 1] == d]
            c += abs(sum(f) / len(f) - (nf - 1) / 2) * n
        return c + 0.5 * sum(seq[k] == seq[k + 1] for k in range(len(seq) - 1))   # and spread
    seq.sort(key=lambda d: seq.count(d))
    seq = [seq[k] for k in sorted(range(len(seq)), key=lambda k: ((k * 0.618) % 1))]
    swap_descent(seq, cost)
    r = regions(seq)
    assert len(r) == sum(n for _, n in devs) + 1
    return r


def bias_row(name, typ, wf, l, regs, gate, tapnet, dummies=True, well=True):
    """One row contacted at one end: gate band and tap under the diffusion, met2 buses over it,
    one met3 stub a net rising from its bus (pins 'up:<net>' mark each stub's foot)."""
    b, g = mos_rows(name, typ, wf, l, [regs], dummies=dummies, both=False)
    r = g["rows"][0]
    nets = []
    for _, n in r["strips"]:
        if n not in nets:
            nets.append(n)
    nstub = len(nets)
    xb1 = max(g["ldiff"], nstub * 1000 + 200)
    upper_tap = wf + BAND + 910 > 14000          # a tall row gets a second tap over it (LU.2: 15 um)
    yb0 = wf + (1300 if upper_tap else 600)
    ybus = {n: yb0 + k * 800 for k, n in enumerate(nets)}
    for n in nets:
        b.rect("met2", 0, ybus[n], xb1, ybus[n] + 500)
    for (xc, n) in r["strips"]:
        sd_strip(b, xc, r["li"][0], ybus[n] + 500)
        b.cuts("via", db.Box(xc - 130, ybus[n], xc + 130, ybus[n] + 500), 150, 170, 55)
    mcons_on_strips(b, r, r["li"][0], r["li"][1])
    ytop = yb0 + nstub * 800
    for k, n in enumerate(nets):                     # stubs: one per net, spread over the buses
        xs = g5(xb1 * (k + 0.5) / nstub)
        bx = db.Box(xs - 300, ybus[n], xs + 300, ybus[n] + 500)
        b.cuts("via2", bx, 200, 200, 85)
        b.rect("met3", xs - 300, ybus[n], xs + 300, ytop, "up:" + n)
    # gate: bar to the left, up on met3
    yc = r["bars"][0]
    b.rect("met1", -1300, yc - 115, r["bar_m1"][0] + 10, yc + 115)
    b.stack(db.Box(-1300, yc - 300, -700, yc + 300), "met1", "met3")
    b.rect("met3", -1300, yc - 300, -700, ytop, "up:" + gate)
    # tap strip under the band, up on met3 at the right
    t = tap_strip(b, typ, 0, -BAND - 910, g["ldiff"], -BAND - 500, None)
    b.rect("met1", t.left, t.bottom, xb1 + 1300, t.top)
    b.stack(db.Box(xb1 + 700, t.bottom - 170, xb1 + 1300, t.top + 170), "met1", "met3")
    b.rect("met3", xb1 + 700, t.bottom - 170, xb1 + 1300, ytop, "up:" + tapnet)
    ywell = wf + 400
    if upper_tap:       # tap strip over the diffusion, its li run out to the tap's stub
        ty0 = wf + 300
        b.rect("tap", 0, ty0, g["ldiff"], ty0 + 410)
        b.rect("psdm" if typ == "nfet" else "nsdm", -125, ty0 - 125, g["ldiff"] + 125, ty0 + 535)
        for c in licon_column(g["ldiff"], 120):
            b.rect("licon", c - 85, ty0 + 120, c + 85, ty0 + 290)
        b.rect("li", 40, ty0 + 120, xb1 + 1300, ty0 + 290)
        b.stack(db.Box(xb1 + 700, ty0 - 95, xb1 + 1300, ty0 + 505), "li", "met3")
        ywell = ty0 + 410 + 200
    if typ == "pfet" and well:
        b.rect("nwell", -400, -BAND - 1100, g["ldiff"] + 400, ywell)
    return b


def mim(name, w, l, via_pitch):
    """cap_mim_m3_1: capm w x l in met3 (0.14 around, the bottom plate, pin 'bot'), via3 in capm
    0.2 inside its edge, met4 over them (the top plate, pin 'top')."""
    b = Block(name)
    W, L = nm(w), nm(l)
    b.rect("capm", 0, 0, W, L)
    b.rect("met3", -140, -140, W + 140, L + 140, "bot")
    b.rect("met4", 100, 100, W - 100, L - 100, "top")
    b.cuts("via3", db.Box(200, 200, W - 200, L - 200), 200, via_pitch - 200, 0)
    return b


def res_high_po(name, w, l):
    """res_high_po of body w x l (66/13 marks the body; heads of 2.08 um), drawn vertical; pins 'a'
    (top head) and 'b' (bottom head) on met1. Each head holds a row of 0.19 x 2.0 um licon slots
    across its width, 0.08 um in from its sides and 0.52 um apart (the slots Magic's sky130A.tech
    cuts from a resistor contact): one slot at 0.35 um, eight at 5.73 um."""
    b = Block(name)
    W, L = nm(w), nm(l)
    hw = W // 2
    n = max(1, (W - 160 + 520) // 710)
    span = 190 + (n - 1) * 710
    xs = [g5(-span / 2) + k * 710 for k in range(n)]
    mh = span // 2 + 30                                   # met1 half width: 0.125 um for one slot
    b.rect("poly", -hw, -2080, hw, L + 2080)
    b.rect("polyres", -hw, 0, hw, L)
    b.rect("rpm", -hw - 460, -2280, hw + 460, L + 2280)
    b.rect("psdm", -hw - 110, -2190, hw + 110, L + 2190)
    b.rect("npc", -hw - 95, -2175, hw + 95, L + 2175)
    for y0, pin in ((L, "a"), (-2000, "b")):
        for x in xs:
            b.rect("licon", x, y0, x + 190, y0 + 2000)
            b.cuts("mcon", db.Box(x + 10, y0, x + 180, y0 + 2000), 170, 190, 0)
        b.rect("li", -hw, y0 - 80, hw, y0 + 2080)
        b.rect("met1", -mh, y0 - 55, mh, y0 + 2055, pin)
    return b



def place(parent, blk, x, y, mirror=False):
    """Instance blk in parent with its cell origin at (x, y), upside down if mirror; returns blk's
    pins moved there."""
    t = db.Trans(db.Trans.M0, db.Vector(x, y)) if mirror else db.Trans(x, y)
    parent.cell.insert(db.CellInstArray(blk.cell.cell_index(), t))
    return {n: [(l, b.transformed(t)) for (l, b) in v] for n, v in blk.pins.items()}


def bb(blk):
    return blk.cell.bbox()


GAP_MIM = 1340 + 140 + 300          # unrelated met3 stays 1.34 um from any capm (capm.11)


def label(blk, net, layer, box):
    """A port: its text and pin rectangle on layer over box, in blk (the top cell)."""
    blk.cell.shapes(ly.layer(LAYERS[layer][0], 5)).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))
    blk.cell.shapes(ly.layer(LAYERS[layer][0], 16)).insert(box)
