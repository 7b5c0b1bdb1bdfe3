import math
import sys

import klayout.db as db

from primitives import (BAND, GAP_MIM, Block, bb, bias_row, damper_column, g5, gate_feed, interdigitate,
                        label, ly, mim, mos_rows, nm, place, res_high_po, sd_strip, stubs, tap_strip)

# Device table: the schematic's sizes (cells/*.spice). w is the total width (um), l the length,
# nf the finger count; a MIM is w x l of capm; a resistor is w x l of its body.
DEVICES = [
    # name   kind    w      l      nf
    ("M1",   "nfet", 300,   0.15,  150),   # lna_stage1
    ("M2",   "nfet", 240,   0.15,  120),   # lna_stage2
    ("MR",   "nfet", 160,   0.15,  80),    # lna_bias: replica of M1's finger
    ("MP0",  "pfet", 50,    2.5,   5),    # lna_bias: reference diode
    ("MP1",  "pfet", 50,    2.5,   5),
    ("MN1",  "nfet", 8,     8,     2),
    ("MN2",  "nfet", 20,    8,     5),
    ("MN4",  "nfet", 8,     8,     2),
    ("MP2",  "pfet", 50,    2,     5),
    ("MP3",  "pfet", 380,   2,     38),
    ("MA",   "pfet", 160,   0.35,  16),   # drain loop, own n-well (body = source = dr)
    ("MSI",  "pfet", 1,     0.15,  1),    # switches
    ("MSN",  "nfet", 1,     0.15,  1),
    ("MSP",  "pfet", 1,     0.15,  1),
    ("MIP",  "pfet", 1,     0.15,  1),    # lna_enable
    ("MIN",  "nfet", 0.5,   0.15,  1),
    ("MCL",  "nfet", 2,     0.15,  1),
    ("CIN",  "mim",  34.7,  34.7,  1),    # top plate g1, bottom in
    ("CEX1", "mim",  3.5,   3.5,   1),    # top g1, bottom s1
    ("CD1",  "mim",  40.0,  40.0,  1),    # top g2, bottom i2
    ("CEX2", "mim",  4.8,   4.8,   1),    # top g2, bottom s2
    ("CD2",  "mim",  13.7,  13.7,  1),    # top d2, bottom out
    ("CVB",  "mim",  89.4,  89.4,  1),    # top vbias, bottom vss
    ("CVD",  "mim",  70.6,  70.6,  1),    # top vdd, bottom vss
    ("XRB1", "res",  0.35,  43,    1),    # vbias - g1, res_high_po
    ("XRB2", "res",  0.35,  43,    1),    # vbias - g2
    ("CO",   "mim",  7,     7,     1),    # lna_output: top xo, bottom vss
    ("XRO",  "res",  5.73,  1,     1),    # lna_output: out - xo, body vss
]
DEV = {d[0]: d[1:] for d in DEVICES}
MAX_FINGERS_PER_ROW = 28    # M1, M2, MR: rows of equal length, each within 15 um of its tap (LU.2)


def rf_array(name, wf, l, nf):
    """M1, M2 or the replica: rows of equal finger counts, every gate finger contacted at both ends
    (a poly bar in every band, joined in met1 at both sides): a finger fed from both ends has a
    quarter of the gate resistance of one fed from one end (RG = Rsh*W/(12*nf*L) against /3).
    Source and drain buses on met2 over each row, 0.4 um wide and 0.8 um apart at 2 um fingers
    (0.8 um buses 0.3 um apart gave 5.2 fF more drain-source capacitance in M2 and 7.5 fF in M1,
    `signoff extract`); a substrate tap column on the right."""
    nrows = next((r for r in range(math.ceil(nf / MAX_FINGERS_PER_ROW), nf + 1) if nf % r == 0))
    per = nf // nrows
    assert per >= 4, f"{name}: {nf} fingers leave rows of {per}; choose a finger count with a divisor"
    regs = [("S" if i % 2 == 0 else "D") for i in range(per + 1)]
    b, g = mos_rows(name, "nfet", wf, l, [regs] * nrows, dummies=True, both=True)
    ld = g["ldiff"]
    assert wf >= 1200, "two buses over the diffusion need fingers of 1.2 um or more"
    h = 400                                          # bus width
    for r in g["rows"]:
        y0 = r["y0"]
        bus = {"S": (y0 + 50, y0 + 50 + h), "D": (y0 + wf - 50 - h, y0 + wf - 50)}
        for n, (a, c) in bus.items():
            b.rect("met2", 15, a, ld - 15, c, n)
        for (xc, n) in r["strips"]:       # met1 only from the li to its own bus: the S and D
            if n == "S":                    # strips side by side would add drain-source coupling
                y0s, y1s = r["li"][0], bus["S"][1] + 60
            else:
                y0s, y1s = bus["D"][0] - 60, r["li"][1]
            sd_strip(b, xc, y0s, y1s)
            b.cuts("mcon", db.Box(xc - 85, y0s, xc + 85, y1s), 170, 190, 60)
            b.cuts("via", db.Box(xc - 130, bus[n][0], xc + 130, bus[n][1]), 150, 170, 55)
    ytop = g["rows"][-1]["y0"] + wf
    yb0, yb1 = -435, ytop + 435                      # met1 bars and spines
    bars = [r["y0"] - 320 for r in g["rows"]] + [ytop + 320]
    for yc in bars:
        b.rect("met1", -1300, yc - 115, ld + 800, yc + 115)
    b.rect("met1", -1300, yb0, -300, yb1, "gate")
    b.rect("met1", ld + 300, yb0, ld + 800, yb1)
    t = tap_strip(b, "nfet", ld + 1000, -BAND, ld + 1410, ytop + BAND, None)
    b.pins["tap"] = [("met1", t)]
    return b, dict(g, ytop=ytop, h=h, nrows=nrows, per=per)


def fu(name):                                      # finger width and length in nm
    kind, w, l, nf = DEV[name]
    wf = nm(w) // nf
    assert wf * nf == nm(w) and wf % 5 == 0, f"{name}: finger width off the grid"
    return wf, nm(l)


# the blocks
assert fu("MR") == fu("M1"), "the replica is M1's finger"
assert fu("MSI") == fu("MSP") and fu("MP0") == fu("MP1") and fu("MP2") == fu("MP3")
assert fu("MN1") == fu("MN2") == fu("MN4")
M1, g1i = rf_array("m1", *fu("M1"), DEV["M1"][3])
M2, g2i = rf_array("m2", *fu("M2"), DEV["M2"][3])
MR, gri = rf_array("mr", *fu("MR"), DEV["MR"][3])
caps = {n: mim(n.lower(), DEV[n][1], DEV[n][2], 400 if DEV[n][1] < 30 else 800)
        for n in ("CIN", "CEX1", "CD1", "CEX2", "CD2", "CVB", "CVD", "CO")}
RB1 = res_high_po("xrb1", DEV["XRB1"][1], DEV["XRB1"][2])
RB2 = res_high_po("xrb2", DEV["XRB2"][1], DEV["XRB2"][2])
RO = res_high_po("xro", DEV["XRO"][1], DEV["XRO"][2])
n_ = lambda d: DEV[d][3]
BIAS_ROWS = [     # placed in this order, in lines as wide as the decoupling row
    bias_row("mp23", "pfet", *fu("MP2"), interdigitate([("p2", n_("MP2")), ("dr", n_("MP3"))], "vdd"),
             "p2", "vdd"),
    bias_row("mp01", "pfet", *fu("MP0"), interdigitate([("iref", n_("MP0")), ("n1", n_("MP1"))], "vdd"),
             "iref", "vdd"),
    bias_row("ma", "pfet", *fu("MA"), interdigitate([("vbias", n_("MA"))], "dr"), "iref", "dr"),
    bias_row("mn", "nfet", *fu("MN1"),
             interdigitate([("n1", n_("MN1")), ("p2", n_("MN2")), ("vbias", n_("MN4"))], "vss"), "n1", "vss"),
    bias_row("msi_msp", "pfet", *fu("MSI"), ["iref", "vdd", "p2"], "en", "vdd", dummies=False),
    bias_row("mip", "pfet", *fu("MIP"), ["enb", "vdd"], "en", "vdd", dummies=False),
    bias_row("msn", "nfet", *fu("MSN"), ["n1", "vss"], "enb", "vss", dummies=False),
    bias_row("min", "nfet", *fu("MIN"), ["enb", "vss"], "en", "vss", dummies=False),
    bias_row("mcl", "nfet", *fu("MCL"), ["vbias", "vss"], "enb", "vss", dummies=False),
]


# rf row, its own cell placed over the channel
def stage(rf, arr, info, x_left, ytop, cex, rb):
    """An RF stage in the RF row: gate spine on the left (met1 up to met4), S comb and spine under
    the array with CEX's bottom plate joined to it, D comb and spine over it up to the top edge
    ytop, the source strip up the right side to the top edge, R_b left of the gate spine.
    Returns the parts' boxes; the tap and R_b's foot are added to rf.pins as 'up:' feet."""
    ab = bb(arr)
    ox = x_left - ab.left
    wf, ld, h = info["wf"], info["ldiff"], info["h"]
    yD = ytop - 5000                                      # D spine: 5 um under the top edge
    oy = yD - 300 - BAND - info["ytop"]
    p = place(rf, arr, ox, oy)
    rows_y = [oy + k * (wf + BAND) for k in range(info["nrows"])]
    yS = oy - BAND - 300                                  # S spine's top
    bus = lambda y0, n: (y0 + 50, y0 + 50 + h) if n == "S" else (y0 + wf - 50 - h, y0 + wf - 50)
    # comb: 1.0 um met3 straps joining the rows, one S at each end and two D in the middle, a few
    # um apart (eight straps S and D in turn, 0.57 um apart, gave 7 to 12 fF more drain-source
    # capacitance, `signoff extract`)
    xs0, xs1 = ox + 300, ox + ld - 300
    xm = (xs0 + xs1) // 2
    straps = [(xs0, "S"), (xs1 - 1000, "S"), (xm - 1250, "D"), (xm + 250, "D")]
    if xs1 - xs0 < 6000:                                  # a short row: one of each
        straps = [(xs0, "S"), (xs1 - 1000, "D")]
        assert xs1 - xs0 >= 2300, "a row too short for its two straps"
    for x0, n in straps:
        x0 = g5(x0)
        if n == "S":
            rf.rect("met3", x0, yS - 10, x0 + 1000, bus(rows_y[-1], "S")[1])
        else:
            rf.rect("met3", x0, bus(rows_y[0], "D")[0], x0 + 1000, yD + 10)
        for y0 in rows_y:
            a, c = bus(y0, n)
            rf.cuts("via2", db.Box(x0, a, x0 + 1000, c), 200, 200, 85)
    tp = p["tap"][0][1]
    xs_strip = tp.right + 600                             # source strip right of the tap column
    SPW = 3200                                            # a wide spine: met3.3c sees one large plate
    s_spine = rf.rect("met3", ox, yS - SPW, xs_strip + 2000, yS)
    s_strip = rf.rect("met3", xs_strip, yS - SPW, xs_strip + 2000, ytop)
    d_spine = rf.rect("met3", ox, yD, xs_strip - 1500, ytop)   # 1.5 um from the S strip
    gsp = p["gate"][0][1]
    rf.stack(gsp, "met1", "met4")                         # gate spine: vias all along it
    cb = nm(DEV[cex][1]), nm(DEV[cex][2])
    pc = place(rf, caps[cex], ox + 140, yS - SPW - cb[1] - 140)
    cbot, ctop = pc["bot"][0][1], pc["top"][0][1]
    rf.rect("met4", gsp.left, ctop.bottom, gsp.right, gsp.top)
    rf.rect("met4", gsp.left, ctop.bottom, ctop.left + 1000, ctop.bottom + 2000)
    # substrate tap: met1 column -> met2 down past the S spine and CEX -> met3 foot (vss)
    ytap = min(cbot.bottom, s_spine.bottom) - 1500
    rf.stack(db.Box(tp.left, tp.bottom, tp.right + 300, tp.bottom + 600), "met1", "met2")
    rf.rect("met2", tp.left, ytap, tp.right + 300, tp.bottom + 600)
    foot = db.Box(tp.left, ytap, tp.right + 300, ytap + 600)
    rf.stack(foot, "met2", "met3")
    rf.pins.setdefault("up:vss", []).append(("met3", foot))
    left = gate_feed(rf, rb, gsp, "vbias")
    return dict(gate=gsp, s_strip=s_strip, d_spine=d_spine, right=s_strip.right, left=left)


def port(blk, net, layer, box):
    blk.pins.setdefault("port:" + net, []).append((layer, box))


rf = Block("rf_row")
YT = 0                                                    # the RF row's top edge is y = 0 in its cell
cin = caps["CIN"]
p_cin = place(rf, cin, 140, YT - 3000 - 140 - nm(DEV["CIN"][2]))
cinb, cint = p_cin["bot"][0][1], p_cin["top"][0][1]
x = cinb.right + GAP_MIM + bb(RB1).width() + 1500 + 1300
st1 = stage(rf, M1, g1i, x, YT, "CEX1", RB1)
assert st1["left"] > cinb.right + 1000
rf.rect("met4", cint.right - 2000, st1["gate"].top - 6000, st1["gate"].right, st1["gate"].top)
port(rf, "in", "met3", db.Box(cinb.left, cinb.top - 6000, cinb.left + 1000, cinb.top - 2000))
port(rf, "s1", "met3", db.Box(st1["s_strip"].left, YT - 1000, st1["s_strip"].right, YT))
port(rf, "d1", "met3", db.Box(st1["d_spine"].left, YT - 1000, st1["d_spine"].right, YT))

# replica beside M1: rows level with M1's, same finger and orientation
mrb = bb(MR)
ox_mr = st1["right"] + 1000 - mrb.left
oy_m1 = YT - 5000 - 300 - BAND - g1i["ytop"]
p_mr = place(rf, MR, ox_mr, oy_m1)
wf, ld, h = gri["wf"], gri["ldiff"], gri["h"]
rows_y = [oy_m1 + k * (wf + BAND) for k in range(gri["nrows"])]
for k, n in enumerate(("S", "D")):              # S = vss, D = dr: one strap each, down to the channel
    x0 = ox_mr + 300 if k == 0 else ox_mr + ld - 1300
    rf.rect("met3", x0, rows_y[0] - BAND, x0 + 1000, rows_y[-1] + wf)
    for y0 in rows_y:
        a, c = (y0 + 50, y0 + 50 + h) if n == "S" else (y0 + wf - 50 - h, y0 + wf - 50)
        rf.cuts("via2", db.Box(x0, a, x0 + 1000, c), 200, 200, 85)
    rf.pins.setdefault("up:" + ("vss" if n == "S" else "dr"), []).append(
        ("met3", db.Box(x0, rows_y[0] - BAND, x0 + 1000, rows_y[0] - BAND + 600)))
gsp = p_mr["gate"][0][1]
foot = db.Box(gsp.left, gsp.bottom, gsp.right, gsp.bottom + 1200)
rf.stack(foot, "met1", "met3")
rf.pins.setdefault("up:vbias", []).append(("met3", foot))
tp = p_mr["tap"][0][1]                          # the tap column meets the S buses (vss) on met2
for (_, b_) in p_mr["S"]:
    rf.rect("met2", b_.right - 10, b_.bottom, tp.right + 170, b_.top)
    rf.cuts("via", db.Box(tp.left, b_.bottom, tp.right, b_.top), 150, 170, 55)

# CD1: bottom plate i2 up to the top edge; top plate g2 to M2's gate on met4
p_cd1 = place(rf, caps["CD1"], tp.right + GAP_MIM + 140, YT - 3000 - 140 - nm(DEV["CD1"][2]))
cd1b, cd1t = p_cd1["bot"][0][1], p_cd1["top"][0][1]
rf.rect("met3", cd1b.left, cd1b.top - 10, cd1b.left + 3000, YT)
port(rf, "i2", "met3", db.Box(cd1b.left, YT - 1000, cd1b.left + 3000, YT))
x = cd1b.right + GAP_MIM + bb(RB2).width() + 1500 + 1300
st2 = stage(rf, M2, g2i, x, YT, "CEX2", RB2)
assert st2["left"] > cd1b.right + 1000
rf.rect("met4", cd1t.right - 2000, st2["gate"].top - 6000, st2["gate"].right, st2["gate"].top)
port(rf, "s2", "met3", db.Box(st2["s_strip"].left, YT - 1000, st2["s_strip"].right, YT))
port(rf, "d2", "met3", db.Box(st2["d_spine"].left, YT - 1000, st2["d_spine"].right, YT))

# CD2: top plate d2 from M2's D spine on met4 over the s2 strip; bottom plate 'out' to the right
p_cd2 = place(rf, caps["CD2"], st2["right"] + GAP_MIM + 140, YT - 3000 - 140 - nm(DEV["CD2"][2]))
cd2b, cd2t = p_cd2["bot"][0][1], p_cd2["top"][0][1]
d2s = st2["d_spine"]
rf.stack(db.Box(d2s.right - 1500, d2s.bottom, d2s.right, d2s.top - 1000), "met3", "met4")
rf.rect("met4", d2s.right - 1500, cd2t.top - 1500, cd2t.left + 1000, cd2t.top)   # 1.5 um over s2
rf.rect("met3", cd2b.right - 10, cd2b.top - 5000, cd2b.right + 1500, cd2b.top - 1000)
out_box = db.Box(cd2b.right + 500, cd2b.top - 5000, cd2b.right + 1500, cd2b.top - 1000)
port(rf, "out", "met3", out_box)

# RO, CO: the output's damping network in a column right of CD2, GAP_MIM from its plate
rob = bb(RO)
co = caps["CO"]
wco, lco = nm(DEV["CO"][1]), nm(DEV["CO"][2])
ro_a = RO.pins["a"][0][1]
xc_ro = cd2b.right + GAP_MIM + max(wco // 2 + 140, ro_a.right, rob.right)
damper_column(rf, RO, co, wco, lco, xc_ro, out_box.bottom, cd2b.right, "vss")

# the core: decoupling row, bias lines under their channels, rf row
TRACKS = ["vss", "vbias", "dr", "iref", "en", "enb", "n1", "p2", "vdd"]     # a channel, top to bottom
TW = {"vss": 1500, "vdd": 1500, "vbias": 1000}
X0 = 1000 * len(TRACKS) + 1500      # left margin: risers joining the channels, vss, port labels
top = Block("lna_core")
cvb, cvd = caps["CVB"], caps["CVD"]
p_cvb = place(top, cvb, X0 + 140, 140)
x_cvd = X0 + 140 + nm(DEV["CVB"][1]) + 1000
p_cvd = place(top, cvd, x_cvd, 140)
plate = top.rect("met3", X0, 0, x_cvd + nm(DEV["CVD"][1]) + 140,
                 140 + max(nm(DEV["CVB"][2]), nm(DEV["CVD"][2])) + 140)      # one vss bottom plate
width = max(plate.width(), bb(rf).width() - X0)

ups = []                            # (net, met3 foot, channel) to join to a track
channels = []                       # track boxes (y0, y1) by net, from the lowest channel up


def channel(y, nets):
    """Tracks for nets (in TRACKS order, the first on top) from y upwards; returns them and the top."""
    track = {}
    for n in reversed([n for n in TRACKS if n in nets]):
        track[n] = (y, y + TW.get(n, 600))
        y += TW.get(n, 600) + 400
    channels.append(track)
    return track, y


# Each line of bias rows gets a channel over it, with a track for each net its stubs carry; the
# RF row gets its own channel under it. A stub thus never crosses another line's or the RF row's
# stubs, whatever the sizes; risers at the left edge join each net's tracks.
y = plate.top + 4000
x_end = 0
rows_left = list(BIAS_ROWS)
while rows_left:                    # fill a line of bias rows up to the core's width
    x, line_top, line = X0 + 3000, 0, []
    while rows_left and (not line or x + bb(rows_left[0]).width() <= X0 + width):
        blk = rows_left.pop(0)
        bx = bb(blk)
        p = place(top, blk, x - bx.left, y - bx.bottom)
        line += [(n[3:], b_) for n, v in p.items() if n.startswith("up:") for (_, b_) in v]
        line_top = max(line_top, y - bx.bottom + bx.top)
        x += bx.width() + 3000
    x_end = max(x_end, x)
    nets = {n for n, _ in line}
    if not channels:
        nets |= {"vbias", "vdd"}                          # the decoupling plates land here
        x_line0_end = x
    if not rows_left:
        nets |= {"vss", "vdd", "iref", "en"}              # the ports are labelled here
    track, yt = channel(line_top + 1500, nets)
    ups += [(n, f, track) for (n, f) in line]
    y = yt + 4000
port_track = channels[-1]
rf_ups = [(n[3:], b_) for n, v in rf.pins.items() if n.startswith("up:") for (_, b_) in v]
rf_track, yt = channel(yt + 1500, {n for n, _ in rf_ups})
rfb = bb(rf)
p_rf = place(top, rf, -rfb.left, yt + 1500 - rfb.bottom)
ups += [(n[3:], b_, rf_track) for n, v in p_rf.items() if n.startswith("up:") for (_, b_) in v]
x_right = max(bb(top).right, x_end) + 1500

# decoupling top plates rise on met4 to the lowest channel: CVB left of the first line, CVD at
# the first line's right end
for (p, net, xr) in ((p_cvb, "vbias", X0 + 500), (p_cvd, "vdd", x_line0_end - 1500)):
    t = p["top"][0][1]
    a, c = channels[0][net]
    if xr + 1500 > t.right:
        top.rect("met4", t.right - 1000, t.top - 1500, xr + 1500, t.top)
    top.rect("met4", xr, t.top - 1500, xr + 1500, c)
    top.stack(db.Box(xr, a, xr + 1500, c), "met2", "met4")
for track in channels:
    for n, (a, c) in track.items():
        top.rect("met2", 0, a, x_right, c)
stubs(top, ups)
for k, n in enumerate(TRACKS):      # risers at the left edge join each net's tracks
    xr = 300 + k * 1000
    ys = [t[n] for t in channels if n in t]
    if len(ys) + (n == "vss") < 2:
        continue
    top.rect("met3", xr, 0 if n == "vss" else ys[0][0], xr + 600, ys[-1][1])
    for (a, c) in ys:
        top.cuts("via2", db.Box(xr, a, xr + 600, c), 200, 200, 85)
top.rect("met3", 300, 0, X0 + 10, 1500)     # the decoupling bottom plate to the vss riser


for n in ("vss", "vdd", "iref", "en"):
    a, c = port_track[n]
    label(top, n, "met2", db.Box(0, a, 1000, c))
for n, v in p_rf.items():
    if n == "port:out":             # out runs on to the core's right edge
        o = v[0][1]
        top.rect("met3", o.left, o.bottom, x_right, o.top)
        label(top, "out", "met3", db.Box(x_right - 1000, o.bottom, x_right, o.top))
    elif n.startswith("port:"):
        label(top, n[5:], v[0][0], v[0][1])

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds"
ly.write(out)
b_ = top.cell.bbox()
print(f"lna_core: {b_.width() / 1000:.2f} x {b_.height() / 1000:.2f} um = {b_.area() / 1e6:.0f} um2 -> {out}")
