import itertools
import math
import os
import re
import sys

import klayout.db as db

from primitives import (GAP_MIM, SD, Block, bb, bias_row, damper_column, dummy_tie, g5, gate_bar, gate_feed,
                        interdigitate, label, licon_column, ly, mim, nm, place, res_high_po, row_positions,
                        sd_strip, stubs, swap_descent, tap_strip)

# sizes and nets come from the cells, and every device of theirs must be drawn
CELLS = ["lna_cr_core", "lna_cr_stage1", "lna_cr_stage2", "lna_cr_bias", "lna_output", "lna_enable"]
KIT = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__nfet_01v8_lvt": "nfet_lvt",
       "sky130_fd_pr__pfet_01v8": "pfet", "sky130_fd_pr__cap_mim_m3_1": "mim",
       "sky130_fd_pr__res_high_po": "res"}

# bias rows, in the order they fill the lines under the channels. Each row holds devices of one
# finger that share a gate and a source (or stand alone); "cc" rows are mirrors, interleaved about
# their centre with dummies at both ends
BIAS_ROWS = [
    ("mp25", ["XMP2", "XMP3", "XMP4", "XMP5"], "cc"),
    ("mn", ["XMN1", "XMN2", "XMN4"], "cc"),
    ("mp01", ["XMP0", "XMP1"], "cc"),
    ("ma", ["XMA"], "cc"),
    ("mk", ["XMK"], "cc"),
    ("msi_msp", ["XMSI", "XMSP"], ""),
    ("msn", ["XMSN"], ""),
    ("mcl_mc2", ["XMCL", "XMC2"], ""),
    ("mip", ["XMIP"], ""),
    ("min", ["XMIN"], ""),
    ("mhs", ["XMHS"], ""),
    ("mhc", ["XMHC"], ""),
    ("mh", ["XMH"], ""),
    ("mhl", ["XMHL"], ""),
    ("xrm", ["XRM"], ""),
    ("xrv", ["XRV"], ""),
]
ROWS_M1, ROWS_M2 = 4, 4     # rows of each stage's array with its replica fingers


def fail(msg):
    sys.exit(f"layout/lna_cr_core.py: {msg}")


# netlist
def read_cells(folder="cells"):
    subckts = {}
    for cell in CELLS:
        path = os.path.join(folder, cell + ".spice")
        try:
            text = open(path).read()
        except OSError as e:
            fail(f"cannot read {path}: {e.strerror}")
        lines = []
        for raw in text.splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        cur = None
        for line in lines:
            tok = line.split()
            key = tok[0].lower()
            if key == ".subckt":
                cur = tok[1]
                subckts[cur] = (tok[2:], [], path)
            elif key == ".ends":
                cur = None
            elif cur is None:
                fail(f"{path}: a line outside any subckt: {line}")
            elif key.startswith("x"):
                nets = [t for t in tok[1:] if "=" not in t]
                params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
                subckts[cur][1].append((tok[0], nets[:-1], nets[-1], params))
            else:
                fail(f"{path}: {tok[0]} is no kit device or cell instance")
    if "lna_cr_core" not in subckts:
        fail("cells/lna_cr_core.spice defines no lna_cr_core")
    return subckts


def flatten(subckts, name, conn, devices, owner):
    ports, insts, path = subckts[name]
    for inst, nets, model, params in insts:
        mapped = []
        for n in nets:
            if n not in conn:                       # a net inside the cell keeps its name
                if owner.setdefault(n, name) != name:
                    fail(f"net {n} is inside both {owner[n]} and {name}")
                conn[n] = n
            mapped.append(conn[n])
        if model in subckts:
            sub = subckts[model][0]
            if len(sub) != len(mapped):
                fail(f"{path}: {inst} gives {model} {len(mapped)} nets for its {len(sub)} ports")
            flatten(subckts, model, dict(zip(sub, mapped)), devices, owner)
        elif model in KIT:
            if inst in devices:
                fail(f"{path}: {inst} is named twice in the core")
            try:
                v = {k.lower(): float(x) for k, x in params.items()}
            except ValueError:
                fail(f"{path}: {inst} has a size that is not a number: {params}")
            if v.get("m", 1) != 1:
                fail(f"{path}: {inst} uses m, which the layout does not draw")
            devices[inst] = dict(kind=KIT[model], nets=mapped, w=v.get("w"), l=v.get("l"),
                                 nf=int(v.get("nf", 1)), path=path)
        else:
            fail(f"{path}: {inst} uses {model}, neither a cell nor a kit device")


subckts = read_cells()
DEV = {}
flatten(subckts, "lna_cr_core", {p: p for p in subckts["lna_cr_core"][0]}, DEV, {})
PORTS = subckts["lna_cr_core"][0]
DRAWN = set()


def take(names):
    for n in names:
        if n not in DEV:
            fail(f"{n} is not in the cells (read from cells/)")
        if n in DRAWN:
            fail(f"{n} is drawn twice")
        DRAWN.add(n)
    return [DEV[n] for n in names]


def finger(names):
    """Finger width and length (nm), finger count and the nets (d, g, s, b) of devices that are
    copies of one finger on the same nets."""
    ds = take(names)
    d0 = ds[0]
    wf, l = nm(d0["w"] / d0["nf"]), nm(d0["l"])
    for n, d in zip(names, ds):
        if (nm(d["w"] / d["nf"]), nm(d["l"]), d["nets"], d["kind"]) != (wf, l, d0["nets"], d0["kind"]):
            fail(f"{n} differs from {names[0]} in its finger or its nets")
    return wf, l, sum(d["nf"] for d in ds), dict(zip("dgsb", d0["nets"]))


def named(pattern):
    return sorted(n for n in DEV if re.fullmatch(pattern, n))


# rf arrays: a stage's fingers and its replica's in one array of equal rows, the replica's segments
# set symmetrically in every row, with a break in the diffusion where the two meet (their sources
# differ). Both gates are contacted at both ends of every finger: each band holds the stage's bars
# nearer the row above and the replica's nearer the row below.
BAND2 = 1200                  # band between rows: two levels of bars
HBUS = 400                    # met2 bus over a row, four to a row


def segments(main, rep):
    """One row's segments [(kind, fingers)]: the replica's fingers in two or three groups set
    symmetrically between the stage's."""
    ns = 3 if rep >= 5 else 2
    r = [rep // ns] * ns
    r[ns // 2] += rep - sum(r)
    m = [main // (ns + 1)] * (ns + 1)
    order = sorted(range(ns + 1), key=lambda i: abs(i - ns / 2))
    for k in range(main - sum(m)):                # the rest from the middle out
        m[order[k]] += 1
    out = []
    for k in range(ns):
        out += [("main", m[k]), ("rep", r[k])]
    return out + [("main", m[ns])]


def split_array(name, wf, l, nrows, segs, nets, left_tap):
    """nets: mainS mainD mainG repS repD repG. Pins: 'gate' (the stage's met1 spine on the left),
    'tap' (the right tap column, met1), 'strap:<net>' (met3 straps of the replica's nets, right)."""
    b = Block(name)
    regs, kinds = [nets["mainS"]], ["dummy"]
    for i, (kind, n) in enumerate(segs):
        S, D = nets[kind + "S"], nets[kind + "D"]
        first = D if (i == len(segs) - 1 and n % 2) else S
        other = D if first == S else S
        seg = [first if k % 2 == 0 else other for k in range(n + 1)]
        if i:
            regs.append(None)
        regs += seg
        kinds += [kind] * n
    assert regs[1] == nets["mainS"] and regs[-1] == nets["mainS"], "a row ends on the stage's source"
    regs.append(regs[-1])
    kinds.append("dummy")
    xs, fins = row_positions(regs, l)
    assert len(fins) == len(kinds)
    plain = [n for n in regs if n is not None]
    ld = xs[-1] + SD
    pitch_y = wf + BAND2
    ytop = (nrows - 1) * pitch_y + wf
    cy = licon_column(wf)
    buses = [50 + g5((wf - 100 - HBUS) * k / 3) for k in range(4)]
    bus_of = {nets["mainS"]: 0, nets["repS"]: 1, nets["repD"]: 2, nets["mainD"]: 3}
    assert wf >= 4000, "four buses over a row need fingers of 4 um or more"
    # segment extents (fingers) for the bars
    segx = []
    j = 1
    for kind, n in segs:
        segx.append((kind, fins[j], fins[j + n - 1] + l))
        j += n
    xtap = ld + 1000                                # right tap column
    straps = [nets["repG"]] + [nets[k] for k in ("repS", "repD") if nets[k] != "vss"]
    xstrap = {n: ld + 2000 + k * 1600 for k, n in enumerate(straps)}
    xsp = -2100 if left_tap else -700               # the gate spine's right edge
    for ri in range(nrows):
        y0 = ri * pitch_y
        x0 = 0
        for k in range(1, len(xs) + 1):
            if k == len(xs) or xs[k - 1] + SD not in fins:
                b.rect("diff", x0, y0, xs[k - 1] + SD, y0 + wf)
                x0 = xs[k] if k < len(xs) else x0
        b.rect("nsdm", -125, y0 - 125, ld + 125, y0 + wf + 125)
        li0, li1 = y0 + cy[0] - 165, y0 + cy[-1] + 165
        for i, net in enumerate(plain):
            xc = xs[i] + SD // 2
            for c in cy:
                b.rect("licon", xc - 85, y0 + c - 85, xc + 85, y0 + c + 85)
            b.rect("li", xc - 85, li0, xc + 85, li1)
            bk = bus_of[net]
            a, c = y0 + buses[bk], y0 + buses[bk] + HBUS
            y0s, y1s = (min(li0, a - 60), c + 60) if bk <= 1 else (a - 60, max(li1, c + 60))
            sd_strip(b, xc, y0s, y1s)
            b.cuts("mcon", db.Box(xc - 85, max(y0s, li0), xc + 85, min(y1s, li1)), 170, 190, 60)
            b.cuts("via", db.Box(xc - 130, a, xc + 130, c), 150, 170, 55)
        for j, (x, kind) in enumerate(zip(fins, kinds)):
            if kind == "main":
                b.rect("poly", x, y0 - 485, x + l, y0 + wf + BAND2 - 155)
            elif kind == "rep":
                b.rect("poly", x, y0 - BAND2 + 155, x + l, y0 + wf + 485)
            else:                                   # dummy, its gate tied to the row's end region
                b.rect("poly", x, y0 - 640, x + l, y0 + wf + 130)
                xo = xs[0] + SD // 2 if j == 0 else xs[-1] + SD // 2
                dummy_tie(b, x, l, xo, y0 - 640)
                b.rect("li", xo - 85, y0 - 640, xo + 85, li0 + 10)
        for k, n in enumerate((nets["mainS"], nets["repS"], nets["repD"], nets["mainD"])):
            xa = 15
            if n == "vss" and left_tap:
                xa = -1410
            xb = ld - 15 if k in (0, 3) else (ld + 1410 if n == "vss" else xstrap[n] + 1000)
            b.rect("met2", xa, y0 + buses[k], xb, y0 + buses[k] + HBUS)
            if n == "vss":                          # the replica's source bus meets the tap columns
                b.cuts("via", db.Box(xtap + 75, y0 + buses[k], xtap + 335, y0 + buses[k] + HBUS), 150, 170, 55)
                if left_tap:
                    b.rect("met1", -1355, y0 + buses[k] - 100, -1055, y0 + buses[k] + HBUS + 100)
                    b.cuts("mcon", db.Box(-1290, y0 + buses[k] - 100, -1120, y0 + buses[k] + HBUS + 100),
                           170, 190, 0)
                    b.cuts("via", db.Box(-1335, y0 + buses[k], -1075, y0 + buses[k] + HBUS), 150, 170, 55)
            elif k in (1, 2):
                b.cuts("via2", db.Box(xstrap[n], y0 + buses[k], xstrap[n] + 1000, y0 + buses[k] + HBUS),
                       200, 200, 85)
    # bars: in every band, the stage's at the upper level and the replica's at the lower
    main_right, rep_left = 0, None
    for kb in range(nrows + 1):
        yt = kb * pitch_y
        yb = yt - BAND2
        for kind, xa, xb in segx:
            li_a, li_b = gate_bar(b, xa, xb, yt - 320 if kind == "main" else yb + 320)
            if kind == "main":
                main_right = max(main_right, li_b + 60)
            else:
                rep_left = li_a - 60 if rep_left is None else min(rep_left, li_a - 60)
        b.rect("npc", fins[0] + l // 2 - 235, yb + 135, fins[-1] + l // 2 + 235, yt - 135)
    for kb in range(nrows + 1):
        yt = kb * pitch_y
        yb = yt - BAND2
        b.rect("met1", xsp - 500, yt - 435, main_right, yt - 205)
        ya = yb + 320
        b.rect("met1", rep_left, ya - 115, ld + 600, ya + 115)
        b.rect("met1", ld + 200, ya - 160, ld + 600, ya + 160)
        b.cuts("via", db.Box(ld + 200, ya - 160, ld + 600, ya + 160), 150, 170, 85)
        xg = xstrap[nets["repG"]]
        b.rect("met2", ld + 200, ya - 160, xg + 1000, ya + 160)
        b.cuts("via2", db.Box(xg, ya - 160, xg + 1000, ya + 160), 200, 200, 60)
    gate = b.rect("met1", xsp - 500, -435, xsp, nrows * pitch_y - 205, "gate")
    # taps: a column right of the array, and one left of it on a wide array (LU.2)
    t = tap_strip(b, "nfet", xtap, -BAND2, xtap + 410, ytop + BAND2, None)
    b.pins["tap"] = [("met1", t)]
    if left_tap:
        b.rect("tap", -1410, -BAND2, -1000, ytop + BAND2)
        b.rect("psdm", -1535, -BAND2 - 125, -875, ytop + BAND2 + 125)
        for c in licon_column(ytop + 2 * BAND2, 120):
            b.rect("licon", -1290, -BAND2 + c - 85, -1120, -BAND2 + c + 85)
        b.rect("li", -1290, -BAND2 + 40, -1120, ytop + BAND2 - 40)
    for n, x in xstrap.items():
        b.rect("met3", x, -BAND2, x + 1000, ytop + BAND2, "strap:" + n)
    return b, dict(wf=wf, ld=ld, ytop=ytop, nrows=nrows, pitch_y=pitch_y, buses=buses, gate=gate,
                   straps=xstrap)


def interdigitate_split(devs, source):
    """As interdigitate, for more than two odd finger counts: the row is broken into segments
    (None marks a break), each odd device takes one segment end, the pairs are dealt over the
    whole row, and both are arranged for the centroids nearest the row's centre."""
    odd = [d for d, n in devs if n % 2]
    nseg = math.ceil(len(odd) / 2)
    pairs = []
    for d, n in devs:
        pairs += [d] * (n // 2)
    per = [len(pairs) // nseg + (1 if s < len(pairs) % nseg else 0) for s in range(nseg)]

    def regions(ends, seq):
        out, k = [], 0
        for s in range(nseg):
            if s:
                out.append(None)
            left, right = ends[2 * s], ends[2 * s + 1]
            r = [left, source] if left else [source]
            for d in seq[k:k + per[s]]:
                r += [d, source]
            k += per[s]
            out += r + ([right] if right else [])
        return out

    def cost(ends, seq):
        r = regions(ends, seq)
        pos, owner, x = [], [], 0
        for a, b_ in zip(r, r[1:]):
            if a is None or b_ is None:
                x += 0.5
                continue
            pos.append(x)
            owner.append(a if a != source else b_)
            x += 1
        centre = (pos[0] + pos[-1]) / 2
        c = 0.0
        for d, n in devs:
            f = [p for p, o in zip(pos, owner) if o == d]
            c += abs(sum(f) / len(f) - centre) * n
        return c + 0.5 * sum(seq[k] == seq[k + 1] for k in range(len(seq) - 1))

    best = None
    for ends in set(itertools.permutations(odd + [None] * (2 * nseg - len(odd)))):
        seq = sorted(pairs, key=lambda d: pairs.count(d))
        seq = [seq[k] for k in sorted(range(len(seq)), key=lambda k: ((k * 0.618) % 1))]
        c0 = swap_descent(seq, lambda q: cost(ends, q))
        if best is None or c0 < best[0] - 1e-9:
            best = (c0, regions(ends, seq))
    return best[1]


def res_row(name, names):
    """A res_high_po of the bias laid along x, each head up on met3 (pins 'up:<net>')."""
    d = take(names)[0]
    a, b_, _ = d["nets"]
    r = res_high_po(name + "_body", d["w"], d["l"])
    blk = Block(name)
    t = db.Trans(db.Trans.R270, db.Vector(0, 0))        # the top head (a) to the right
    blk.cell.insert(db.CellInstArray(r.cell.cell_index(), t))
    heads = {p: v[0][1].transformed(t) for p, v in r.pins.items()}
    ytop = max(h.top for h in heads.values()) + 2500
    for pin, net in (("a", a), ("b", b_)):
        h = heads[pin]
        yc = h.center().y
        pad = db.Box(h.left, yc - 300, h.right, yc + 300)
        blk.stack(pad, "met1", "met3")
        x0 = pad.right - 600 if pin == "a" else pad.left
        blk.rect("met3", x0, yc - 300, x0 + 600, ytop, "up:" + net)
    return blk


def bias_block(name, names, style):
    """A row of the bias from its devices in the cells (sizes and nets as they stand there)."""
    if all(DEV.get(n, {}).get("kind") == "res" for n in names) and len(names) == 1:
        return res_row(name, names)
    ds = take(names)
    kinds = {d["kind"] for d in ds}
    if len(kinds) != 1 or kinds - {"nfet", "pfet", "nfet_lvt"}:
        fail(f"bias row {name}: {names} are not MOS devices of one kind")
    kind = kinds.pop()
    wl = {(nm(d["w"] / d["nf"]), nm(d["l"])) for d in ds}
    if len(wl) != 1:
        fail(f"bias row {name}: {names} differ in their finger")
    wf, l = wl.pop()
    gates = {d["nets"][1] for d in ds}
    bulks = {d["nets"][3] for d in ds}
    if len(gates) != 1 or len(bulks) != 1:
        fail(f"bias row {name}: {names} do not share one gate and one body")
    if len(ds) == 1:
        source = ds[0]["nets"][2]
    else:
        common = set.intersection(*({d["nets"][0], d["nets"][2]} for d in ds))
        if len(common) != 1:
            fail(f"bias row {name}: {names} share no one source")
        source = common.pop()
    drains = []
    for n, d in zip(names, ds):
        dn = d["nets"][0] if d["nets"][2] == source else d["nets"][2]
        drains.append((dn, d["nf"]))
    odd = sum(n % 2 for _, n in drains)
    regs = interdigitate(drains, source) if odd <= 2 else interdigitate_split(drains, source)
    typ = "pfet" if kind == "pfet" else "nfet"
    b = bias_row(name, typ, wf, l, regs, gates.pop(), bulks.pop(), dummies=(style == "cc"))
    if kind == "nfet_lvt":          # lvtn over the row, at least 0.18 um round its gates (lvtn.4b)
        diff = b.cell.bbox(ly.layer(65, 20))
        b.rect("lvtn", diff.left - 400, diff.bottom - 400, diff.right + 400, diff.top + 400)
    return b


# rf stage in the rf row
SPW = 3200                  # S spine: a wide met3 plate


def stage(rf, arr, info, x_left, ytop, cex, rb, side):
    """A stage in the rf row: the gate spine on the left (met1 up to met4) with R_b left of it, the
    S comb and spine under the array with CEX under the spine (its bottom plate on it), the D comb
    and spine over the array up to the top edge, the source strip up the right side. The
    replica's straps and the tap go down under the S spine on met2 to feet ('up:' pins), as do
    R_b's foot and the side block (MV or MD2) under CEX."""
    ab = bb(arr)
    ox = x_left - ab.left
    wf, ld, nrows, pitch_y, buses = info["wf"], info["ld"], info["nrows"], info["pitch_y"], info["buses"]
    yD = ytop - 5000
    oy = yD - 500 - BAND2 - info["ytop"]
    p = place(rf, arr, ox, oy)
    rows_y = [oy + k * pitch_y for k in range(nrows)]
    ybot = oy - BAND2                                     # the array's lowest band
    yS = ybot - 1500                                      # S spine's top
    xs0, xs1 = ox + 300, ox + ld - 300
    xm = (xs0 + xs1) // 2
    straps = [(xs0, "S"), (xs1 - 1000, "S"), (xm - 1250, "D"), (xm + 250, "D")]
    if xs1 - xs0 < 6000:
        straps = [(xs0, "S"), (xs1 - 1000, "D")]
    for x0, n in straps:
        x0 = g5(x0)
        k = 0 if n == "S" else 3
        if n == "S":
            rf.rect("met3", x0, yS - 10, x0 + 1000, rows_y[-1] + buses[0] + HBUS)
        else:
            rf.rect("met3", x0, rows_y[0] + buses[3], x0 + 1000, yD + 10)
        for y0 in rows_y:
            rf.cuts("via2", db.Box(x0, y0 + buses[k], x0 + 1000, y0 + buses[k] + HBUS), 200, 200, 85)
    tp = p["tap"][0][1]
    rep = {n[6:]: v[0][1] for n, v in p.items() if n.startswith("strap:")}
    xs_strip = max([b_.right for b_ in rep.values()] + [tp.right]) + 800
    s_spine = rf.rect("met3", ox, yS - SPW, xs_strip + 2000, yS)
    s_strip = rf.rect("met3", xs_strip, yS - SPW, xs_strip + 2000, ytop)
    d_spine = rf.rect("met3", ox, yD, xs_strip - 1500, ytop)
    yfoot = yS - SPW - 1500                               # feet under the S spine
    for n, sb in rep.items():                             # replica straps: met2 under the spine
        hop = db.Box(sb.left, yS + 500, sb.right, yS + 1300)
        rf.rect("met3", sb.left, hop.bottom, sb.right, sb.bottom + 10)
        rf.stack(hop, "met2", "met3")
        rf.rect("met2", sb.left, yfoot, sb.right, hop.top)
        foot = db.Box(sb.left, yfoot, sb.right, yfoot + 800)
        rf.stack(foot, "met2", "met3")
        rf.pins.setdefault("up:" + n, []).append(("met3", foot))
    # substrate tap: met1 column down under the band, met2 past the S spine, met3 foot (vss)
    rf.rect("met1", tp.left, ybot - 1000, tp.right, tp.bottom + 10)
    pad = db.Box(tp.left - 150, ybot - 1000, tp.right + 150, ybot - 400)
    rf.stack(pad, "met1", "met2")
    rf.rect("met2", pad.left, yfoot, pad.right, pad.top)
    foot = db.Box(pad.left, yfoot, pad.right, yfoot + 800)
    rf.stack(foot, "met2", "met3")
    rf.pins.setdefault("up:vss", []).append(("met3", foot))
    # gate spine, CEX under the S spine joined to it on met4
    gsp = p["gate"][0][1]
    rf.stack(gsp, "met1", "met4")
    cb = nm(DEV[cex]["w"]), nm(DEV[cex]["l"])
    pc = place(rf, mim(cex.lower(), DEV[cex]["w"], DEV[cex]["l"], 400), ox + 140, yS - SPW - cb[1] - 140)
    cbot, ctop = pc["bot"][0][1], pc["top"][0][1]
    rf.rect("met4", gsp.left, ctop.bottom, gsp.right, gsp.top)
    rf.rect("met4", gsp.left, ctop.bottom, ctop.left + 1000, ctop.bottom + 2000)
    left = gate_feed(rf, rb, gsp, rb_net[rb.cell.name])
    # the side block (MV or MD2) under CEX, upside down so that its stubs point down
    sbb = bb(side)
    ps = place(rf, side, ox - sbb.left, cbot.bottom - GAP_MIM + sbb.bottom, mirror=True)
    for n, v in ps.items():
        if n.startswith("up:"):
            rf.pins.setdefault(n, []).extend(v)
    return dict(gate=gsp, s_strip=s_strip, d_spine=d_spine, right=s_strip.right, left=left)


def port(blk, net, layer, box):
    blk.pins.setdefault("port:" + net, []).append((layer, box))


def mim_of(name, pitch=None):
    d = take([name])[0]
    return mim(name.lower(), d["w"], d["l"], pitch or (400 if d["w"] < 30 else 800)), d


# the rf arrays
wf1, l1, n1, nm1 = finger(named(r"XM1_\d+"))
wr1, lr1, nr1, nmr1 = finger(named(r"XMR1_\d+"))
wf2, l2, n2, nm2 = finger(named(r"XM2_\d+"))
wr2, lr2, nr2, nmr2 = finger(["XMR2"])
if (wf1, l1) != (wr1, lr1) or (wf2, l2) != (wr2, lr2):
    fail("each replica is its stage's finger")
for n, r, rows in ((n1, nr1, ROWS_M1), (n2, nr2, ROWS_M2)):
    if n % rows or r % rows:
        fail(f"{n} and {r} fingers do not fill {rows} equal rows")
A1, a1i = split_array("m1_mr1", wf1, l1, ROWS_M1, segments(n1 // ROWS_M1, nr1 // ROWS_M1),
                      dict(mainS=nm1["s"], mainD=nm1["d"], mainG=nm1["g"], repS=nmr1["s"], repD=nmr1["d"],
                           repG=nmr1["g"]), left_tap=True)
A2, a2i = split_array("m2_mr2", wf2, l2, ROWS_M2, segments(n2 // ROWS_M2, nr2 // ROWS_M2),
                      dict(mainS=nm2["s"], mainD=nm2["d"], mainG=nm2["g"], repS=nmr2["s"], repD=nmr2["d"],
                           repG=nmr2["g"]), left_tap=False)
if nmr1["s"] != "vss" or nm1["b"] != "vss" or nm2["b"] != "vss":
    fail("the arrays expect M1's replica on vss and the stages' bodies on vss")


def side_block(name, dev):
    wf, l, nf, nets = finger([dev])
    return bias_row(name, "nfet", wf, l, interdigitate([(nets["d"], nf)], nets["s"]), nets["g"], nets["b"])


MV = side_block("mv", "XMV")
MD2 = side_block("md2", "XMD2")
rb_net = {}


def gate_res(name):
    d = take([name])[0]
    r = res_high_po(name.lower(), d["w"], d["l"])
    rb_net[name.lower()] = d["nets"][0]
    return r, d["nets"][1]


RB1, g_rb1 = gate_res("XRB1")
RB2, g_rb2 = gate_res("XRB2")
if g_rb1 != nm1["g"] or g_rb2 != nm2["g"]:
    fail("R_b1 and R_b2 run from their bias to the stages' gates")

# rf row: CIN, stage 1, CD1, stage 2, CD2, the output's RO and CO
rf = Block("rf_row")
YT = 0
cin, dcin = mim_of("XCIN")
p_cin = place(rf, cin, 140, YT - 3000 - 140 - nm(dcin["l"]))
cinb, cint = p_cin["bot"][0][1], p_cin["top"][0][1]
x = cinb.right + GAP_MIM + bb(RB1).width() + 1500 + 1300
take(["XCEX1"])
st1 = stage(rf, A1, a1i, x, YT, "XCEX1", RB1, MV)
assert st1["left"] > cinb.right + 1000
rf.rect("met4", cint.right - 2000, st1["gate"].top - 6000, st1["gate"].right, st1["gate"].top)
port(rf, dcin["nets"][1], "met3", db.Box(cinb.left, cinb.top - 6000, cinb.left + 1000, cinb.top - 2000))
port(rf, nm1["s"], "met3", db.Box(st1["s_strip"].left, YT - 1000, st1["s_strip"].right, YT))
port(rf, nm1["d"], "met3", db.Box(st1["d_spine"].left, YT - 1000, st1["d_spine"].right, YT))

cd1, dcd1 = mim_of("XCD1")
p_cd1 = place(rf, cd1, st1["right"] + GAP_MIM + 140, YT - 3000 - 140 - nm(dcd1["l"]))
cd1b, cd1t = p_cd1["bot"][0][1], p_cd1["top"][0][1]
rf.rect("met3", cd1b.left, cd1b.top - 10, cd1b.left + 3000, YT)
port(rf, dcd1["nets"][1], "met3", db.Box(cd1b.left, YT - 1000, cd1b.left + 3000, YT))
x = cd1b.right + GAP_MIM + bb(RB2).width() + 1500 + 1300
take(["XCEX2"])
st2 = stage(rf, A2, a2i, x, YT, "XCEX2", RB2, MD2)
assert st2["left"] > cd1b.right + 1000
rf.rect("met4", cd1t.right - 2000, st2["gate"].top - 6000, st2["gate"].right, st2["gate"].top)
port(rf, nm2["s"], "met3", db.Box(st2["s_strip"].left, YT - 1000, st2["s_strip"].right, YT))
port(rf, nm2["d"], "met3", db.Box(st2["d_spine"].left, YT - 1000, st2["d_spine"].right, YT))

# CD2: top plate d2 from M2's D spine on met4 over the s2 strip; bottom plate out, up to the top edge
cd2, dcd2 = mim_of("XCD2")
p_cd2 = place(rf, cd2, st2["right"] + GAP_MIM + 140, YT - 3000 - 140 - nm(dcd2["l"]))
cd2b, cd2t = p_cd2["bot"][0][1], p_cd2["top"][0][1]
d2s = st2["d_spine"]
rf.stack(db.Box(d2s.right - 1500, d2s.bottom, d2s.right, d2s.top - 1000), "met3", "met4")
rf.rect("met4", d2s.right - 1500, cd2t.top - 1500, cd2t.left + 1000, cd2t.top)
rf.rect("met3", cd2b.right - 10, cd2b.top - 5000, cd2b.right + 1500, YT)
out_box = db.Box(cd2b.right + 500, cd2b.top - 5000, cd2b.right + 1500, cd2b.top - 1000)
port(rf, dcd2["nets"][1], "met3", db.Box(cd2b.right + 500, YT - 1000, cd2b.right + 1500, YT))

# RO, CO: the output's damping network in a column right of CD2
dro = take(["XRO"])[0]
RO = res_high_po("xro", dro["w"], dro["l"])
co, dco = mim_of("XCO", 400)
rob = bb(RO)
wco, lco = nm(dco["w"]), nm(dco["l"])
ro_a = RO.pins["a"][0][1]
xc_ro = cd2b.right + 1500 + GAP_MIM + max(wco // 2 + 140, ro_a.right, rob.right)
damper_column(rf, RO, co, wco, lco, xc_ro, out_box.bottom, cd2b.right, dco["nets"][1])
if (dro["nets"][0], dro["nets"][1], dco["nets"][0]) != (dcd2["nets"][1], "xo", "xo"):
    fail("the output's RO and CO are drawn from out through xo to vss")

# the core: the rf row and CM at the top, the rf row's channel, lines of bias rows each under a
# channel of its own (beside CM while they fit there), the decoupling row under its channel
TRACKS = ["vss", "vb1", "vb2", "dr", "jr", "iref", "en", "enb", "h", "n1", "p2", "vv", "mref", "vdd"]
TW = {"vss": 1500, "vdd": 1500, "vb1": 1000, "vb2": 1000}
ROW_GAP = 2000                      # between bias rows, and before a line's first
bias = [bias_block(n, d, s) for n, d, s in BIAS_ROWS]
decaps = []
for n in ("XCVB1", "XCVB2", "XCVD"):
    c, d = mim_of(n)
    decaps.append((c, d))
cm, dcm = mim_of("XCM")


def nets_of(blk):
    return {n[3:] for n in blk.pins if n.startswith("up:")}


def channel_height(nets):
    unknown = nets - set(TRACKS)
    if unknown:
        fail(f"nets {sorted(unknown)} have no track: add them to TRACKS")
    return sum(TW.get(n, 600) + 400 for n in nets) - 400


# lines of bias rows
rfb = bb(rf)
lines = []                          # (rows, nets, full width)
rows_left = list(bias)
rf_nets = nets_of(rf)
x_narrow = rfb.right                # a line beside CM ends here (rf row coordinates)
wcm = nm(dcm["w"])
x_full = rfb.right + GAP_MIM + 140 + wcm + 140
y = rfb.bottom - 1500 - channel_height(rf_nets) - 1500
cm_bottom = YT - 1500 - nm(dcm["l"]) - 140
while rows_left:
    for full in (False, True):
        limit = x_full if full else x_narrow
        x, line = ROW_GAP, []
        for r in rows_left:                     # first fit, in the table's order
            if x + bb(r).width() <= limit:
                x += bb(r).width() + ROW_GAP
                line.append(r)
        if not line:
            if full:
                fail(f"bias row {rows_left[0].cell.name} is wider than the core")
            continue
        nets = set().union(*(nets_of(r) for r in line))
        h = channel_height(nets) + 1500 + max(bb(r).height() for r in line)
        if full or y - h > cm_bottom - 1500:
            break
        y = min(y, cm_bottom - GAP_MIM)
    lines.append((line, nets, full))
    rows_left = [r for r in rows_left if r not in line]
    y -= h + 4000
dec_nets = {d["nets"][0] for _, d in decaps} | {"vss", "vdd", "iref", "en"}

# a riser at the left edge joins each net's tracks: one a net in more than one channel
count = {}
for ch in [rf_nets] + [n for _, n, _ in lines] + [dec_nets]:
    for n in ch:
        count[n] = count.get(n, 0) + 1
riser_nets = [n for n in TRACKS if count.get(n, 0) > 1]
X0 = 1000 * len(riser_nets) + 1500

top = Block("lna_cr_core")
p_rf = place(top, rf, X0 - rfb.left, -rfb.top)
rfb = bb(top)
x_narrow = rfb.right
p_cm = place(top, cm, x_narrow + GAP_MIM + 140, YT - 1500 - nm(dcm["l"]))
cmb, cmt = p_cm["bot"][0][1], p_cm["top"][0][1]
if dcm["nets"][0] != "m":
    fail("CM's top plate is on m")
m_pin = top.rect("met4", cmt.left + 2000, cmt.top - 10, cmt.left + 12000, YT)
x_right = cmb.right

channels = []                       # (tracks {net: (y0, y1)}, x1)


def channel(ytop, nets, x1):
    track = {}
    yy = ytop
    for n in [n for n in TRACKS if n in nets]:
        track[n] = (yy - TW.get(n, 600), yy)
        yy -= TW.get(n, 600) + 400
    channels.append((track, x1))
    return track, yy + 400


ups = []                            # (net, met3 foot, track)
y = rfb.bottom - 1500
rf_track, y = channel(y, rf_nets, x_narrow)
ups += [(n[3:], b_, rf_track) for n, v in p_rf.items() if n.startswith("up:") for (_, b_) in v]
y -= 1500
for line, nets, full in lines:
    if full and y > cmb.bottom - GAP_MIM:
        y = cmb.bottom - GAP_MIM
    track, yb = channel(y, nets, x_right if full else x_narrow)
    ytop_rows = yb - 1500
    x = X0 + ROW_GAP
    low = ytop_rows
    for blk in line:
        bx = bb(blk)
        p = place(top, blk, x - bx.left, ytop_rows - bx.top)
        ups += [(n[3:], b_, track) for n, v in p.items() if n.startswith("up:") for (_, b_) in v]
        low = min(low, ytop_rows - bx.height())
        x += bx.width() + ROW_GAP
    y = low - 4000
if y > cmb.bottom - GAP_MIM:
    y = cmb.bottom - GAP_MIM

# CM's bottom plate down to the first channel under it; the decoupling row's channel
under_cm = next((t for t, x1 in channels if x1 == x_right and max(c for _, c in t.values()) < cmb.bottom), None)
dec_track, y = channel(y, dec_nets, x_right)
if under_cm is None:
    under_cm = dec_track
a, c = under_cm["vss"]
top.rect("met3", cmb.left + 2000, a, cmb.left + 22000, cmb.bottom + 10)
top.cuts("via2", db.Box(cmb.left + 2000, a, cmb.left + 22000, c), 200, 200, 85)

# decoupling row: one vss bottom plate; each top plate up on met4 to its track
y -= 1500
x = X0 + 140
ydec = y - 140
plate_right = x
for c_, d in decaps:
    pc = place(top, c_, x, ydec - nm(d["l"]))
    t = pc["top"][0][1]
    a, c = dec_track[d["nets"][0]]
    xr = t.left + 1000
    top.rect("met4", xr, t.top - 1500, xr + 1500, c)
    top.stack(db.Box(xr, a, xr + 1500, c), "met2", "met4")
    plate_right = x + nm(d["w"]) + 140
    x += nm(d["w"]) + 1000
ylow = ydec - max(nm(d["l"]) for _, d in decaps) - 140
plate = top.rect("met3", X0, ylow, plate_right, ydec + 140)
a, c = dec_track["vss"]
top.rect("met3", plate_right - 1500, ydec + 130, plate_right, c)
top.cuts("via2", db.Box(plate_right - 1500, a, plate_right, c), 200, 200, 85)

# tracks, stubs and risers
for track, x1 in channels:
    for n, (a, c) in track.items():
        top.rect("met2", 0, a, x1, c)
stubs(top, ups)
for k, n in enumerate(riser_nets):
    xr = 300 + k * 1000
    ys = [t[n] for t, _ in channels if n in t]
    top.rect("met3", xr, min(a for a, _ in ys), xr + 600, max(c for _, c in ys))
    for (a, c) in ys:
        top.cuts("via2", db.Box(xr, a, xr + 600, c), 200, 200, 85)

# ports: the rf row's at the top edge, m on CM's top plate, the rest at the left ends of the
# decoupling row's channel
labelled = set()
for n, v in p_rf.items():
    if n.startswith("port:"):
        label(top, n[5:], v[0][0], v[0][1])
        labelled.add(n[5:])
label(top, "m", "met4", db.Box(m_pin.left, YT - 1000, m_pin.right, YT))
labelled.add("m")
for n in ("vss", "vdd", "iref", "en"):
    a, c = dec_track[n]
    label(top, n, "met2", db.Box(0, a, 1000, c))
    labelled.add(n)
if labelled != set(PORTS):
    fail(f"ports {sorted(set(PORTS) ^ labelled)} differ between the layout and lna_cr_core")
missing = sorted(set(DEV) - DRAWN)
if missing:
    fail(f"devices {missing} of the cells are not drawn: add them to BIAS_ROWS")

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_cr_core.gds"
ly.write(out)
b_ = top.cell.bbox()
print(f"lna_cr_core: {b_.width() / 1000:.2f} x {b_.height() / 1000:.2f} um = {b_.area() / 1e6:.0f} um2 -> {out}")
