"""The input stage's NF at a 50 ohm source against CEX1 (DR-8; "An Ultra-Low-Power 24 GHz
Low-Noise Amplifier Using 0.13 um CMOS Technology", section II-B).

The stage: 50 ohm source at 290 K -> RG1 -> LG1 (Q = 8) -> CIN -> g1; CEX1 from g1 to s1; M1;
LS1 (Q = 8) from s1 to vss. M1's drain sees an ideal bias tee and a noiseless resistive load
RL = 4/gm1, the architecture's budget of stage 1's voltage gain (Av1 <= 4, DR-7): Cgd's Miller
share is counted as at the budget, stage 2's noise is not. CEX1 and CIN are ideal capacitors
here; CIN = 10*Ct (the architecture's rule), Ct = Cgs1 + CEX1 with Cgs1 from M1's Y matrix.

For each CEX1: a .sp of the core (port 1 at LG1's core end, port 2 at s1) gives its Z matrix
through a Touchstone file; Zin(LS1) = Z11 - Z12*Z21/(Z22 + Z_LS1). LS1 is found so that, with
LG1 = -Im(Zin)/w cancelling the imaginary part, Re(RG1 + Z_LG1 + Zin) = 50 ohm; then a .noise
run of the whole stage gives NF (290 K source) and each element's share, and an .ac run checks
the match.
"""
import math
import os

import numpy as np
from scipy.optimize import brentq

from . import kit, rf, spice
from .sweep import CASCADE, M_INT, dc_bias, fet_lines, op_path

AV1 = 4.0


def _core(rl, cex, cin, m1, gate_in="in", vds=CASCADE.vds):
    return (f"Vg vg 0 dc 0.5\nVd vd 0 dc {vds:g}\nLbg vg g1 1\nLbd vd d1 1\n"
            f"CIN {gate_in} g1 {cin:.6g}\nCEX1 g1 s1 {cex:.6g}\n"
            f"{m1}\n"
            f"Cbd d1 dl 1\nRL dl 0 {rl:.6g} noisy=0\n")


def zin_with_ls(z, ls):
    """Input impedance of the core two-port z (port 2 at s1) with LS1 of Q = 8 at port 2."""
    zls = 1j * kit.W0 * ls + kit.ind_r(ls)
    return z[0, 0] - z[0, 1] * z[1, 0] / (z[1, 1] + zls)


def solve_match(z, rg1, r0=50.0):
    """LS1 and LG1 (Q = 8 each) that give RG1 + Z_LG1 + Zin = r0. Returns (ls, lg) or None when
    no LS1 in 0..10 nH reaches it (the LG1 loss alone exceeds r0, or Zin turns inductive)."""
    def lg_of(ls):
        return -zin_with_ls(z, ls).imag / kit.W0

    def f(ls):
        lg = lg_of(ls)
        return rg1 + kit.ind_r(lg) + zin_with_ls(z, ls).real - r0
    grid = np.linspace(0, 10e-9, 401)
    vals = [f(x) for x in grid]
    for a, b, fa, fb in zip(grid[:-1], grid[1:], vals[:-1], vals[1:]):
        if fa < 0 <= fb and lg_of(a) > 0 and lg_of(b) > 0:
            ls = brentq(f, a, b, xtol=1e-15)
            return ls, lg_of(ls)
    return None


def cex1_curve(build, cex_list, current=450e-6, wf=2, nf=81, bias=CASCADE):
    """NF against CEX1 for M1 = nf x wf um at `current` with its drain at bias.vds. Returns
    (info, rows)."""
    os.makedirs(build, exist_ok=True)
    vds, separate = bias.vds, bias.separate
    if bias.vbs:
        raise ValueError("the input stage's bulk is at its source: bias.vbs must be 0")
    vg = dc_bias(os.path.join(build, "dc"), wf, [nf], [(nf, current)], bias=bias)[(nf, current)]
    rg1 = kit.rg_estimate(wf, nf)
    m1 = fet_lines("M1", "d1", "g1", "s1", "0", wf, nf, separate)
    op = op_path(bias)
    # operating point: gm1 (for RL) and Cgs1 (from the bare device's Y matrix)
    body = (f"Vg vg 0 dc {vg:.6f}\nVd vd 0 dc {vds:g}\nLbg vg g 1\nLbd vd d 1\n"
            f"Cbg p1 g 1\nCbd p2 d 1\n{fet_lines('M1', 'd', 'g', '0', '0', wf, nf, separate)}\n"
            "V1 p1 0 dc 0 ac 1 portnum 1 z0 50\nV2 p2 0 dc 0 ac 0 portnum 2 z0 50\n"
            f".control\nop\nlet idd = -i(vd)\necho \"@@ op\"\nprint idd @{op}[gm]\n"
            f"sp lin 1 {kit.F0:g} {kit.F0:g}\necho \"@@ sp\"\nprint y_1_1 y_1_2\n.endc\n.end\n")
    res = spice.run_deck(build, "op", body)
    idd, gm = spice.need(res, "op", ["idd", f"@{op}[gm]"], "op")
    gm *= nf if separate else 1
    y11, y12 = spice.need(res, "sp", ["y_1_1", "y_1_2"], "op")
    cgs1 = (complex(y11) + complex(y12)).imag / kit.W0
    cgd1 = -complex(y12).imag / kit.W0
    rl = AV1 / gm
    info = dict(wf=wf, nf=nf, current=current, vg=vg, id=idd, gm=gm, cgs1=cgs1, cgd1=cgd1,
                rl=rl, rg1=rg1, vds=vds, separate=separate)
    # core two-port at each CEX1
    body = _core(rl, cex_list[0], 10 * (cgs1 + cex_list[0]), m1, gate_in="q1", vds=vds)
    body += ("Cb1 p1 q1 1\nLq1 q1 0 1\n"       # port 1 at LG1's core end, DC-held by a 1 H
             "Lbs s1 0 1\nCbs p2 s1 1\n"       # port 2 at s1, s1 DC-grounded by a 1 H
             "V1 p1 0 dc 0 ac 1 portnum 1 z0 50\nV2 p2 0 dc 0 ac 0 portnum 2 z0 50\n.control\n")
    body = body.replace("Vg vg 0 dc 0.5", f"Vg vg 0 dc {vg:.6f}")
    for k, c in enumerate(cex_list):
        body += (f"alter cex1 = {c:.6g}\nalter cin = {10 * (cgs1 + c):.6g}\n"
                 f"sp lin 1 {kit.F0:g} {kit.F0:g}\necho \"@@ sp{k}\"\n"
                 "print S_1_1 S_1_2 S_2_1 S_2_2\n")
    body += ".endc\n.end\n"
    res = spice.run_deck(build, "core_sp", body)
    rows = []
    for k, c in enumerate(cex_list):
        s = np.array(spice.need(res, f"sp{k}", ["s_1_1", "s_1_2", "s_2_1", "s_2_2"], "core_sp"),
                     dtype=complex).reshape(2, 2)
        path = os.path.join(build, f"core_cex{k}.s2p")
        rf.write_s2p(path, [kit.F0], s[None], comment=f"input-stage core, CEX1 = {c:.4g} F, "
                     "port 1 at LG1's core end, port 2 at s1; written by sizing/stage1.py")
        z = rf.read_s2p(path).z[0]
        sol = solve_match(z, rg1)
        rows.append(dict(cex1=c, ct=cgs1 + c, cin=10 * (cgs1 + c),
                         ls1=sol[0] if sol else None, lg1=sol[1] if sol else None))
    # NF of the whole stage at each matched point
    ok = [r for r in rows if r["ls1"] is not None]
    if not ok:   # a finding, not a failure: the report prints the size as unmatched
        return info, rows
    r0 = ok[0]
    body = (f"Vsrc src 0 dc 0 ac 1\nRsrc src rfin 50 dtemp={kit.dtemp_290():.4f}\n"
            f"RG1 rfin ng {rg1:.6g}\nLG1 ng xg {r0['lg1']:.6g}\nRLG1 xg in {kit.ind_r(r0['lg1']):.6g}\n"
            f"LS1 s1 xs {r0['ls1']:.6g}\nRLS1 xs 0 {kit.ind_r(r0['ls1']):.6g}\n")
    body += _core(rl, r0["cex1"], r0["cin"], m1, vds=vds).replace("Vg vg 0 dc 0.5",
                                                                   f"Vg vg 0 dc {vg:.6f}")
    body += ".control\n"
    # each finger's own noise vector when the fingers are separate
    m_noise = ([f"onoise.{M_INT}"] if not separate else
               [f"onoise.m.xm1_{k + 1}.msky130_fd_pr__nfet_01v8" for k in range(nf)])
    for k, r in enumerate(ok):
        body += (f"alter cex1 = {r['cex1']:.6g}\nalter cin = {r['cin']:.6g}\n"
                 f"alter lg1 = {r['lg1']:.6g}\nalter rlg1 = {kit.ind_r(r['lg1']):.6g}\n"
                 f"alter ls1 = {r['ls1']:.6g}\nalter rls1 = {kit.ind_r(r['ls1']):.6g}\n"
                 f"noise v(dl) vsrc lin 1 {kit.F0:g} {kit.F0:g} 1\necho \"@@ nz{k}\"\n"
                 f"print onoise_spectrum onoise_rsrc onoise_rg1 onoise_rlg1 onoise_rls1 "
                 f"{' '.join(m_noise)}\n"
                 f"ac lin 1 {kit.F0:g} {kit.F0:g}\nlet iin = (v(src) - v(rfin))/50\n"
                 f"let zin = v(rfin)/iin\necho \"@@ ac{k}\"\nprint zin\n")
    body += ".endc\n.end\n"
    res = spice.run_deck(build, "stage_noise", body)
    for k, r in enumerate(ok):
        tot, src, n_rg, n_lg, n_ls, *n_fingers = spice.need(
            res, f"nz{k}", ["onoise_spectrum", "onoise_rsrc", "onoise_rg1", "onoise_rlg1",
                            "onoise_rls1"] + m_noise, "stage_noise")
        n_m = math.sqrt(sum(n * n for n in n_fingers))
        (zin,) = spice.need(res, f"ac{k}", ["zin"], "stage_noise")
        f = rf.f_from_noise(tot, src)
        zin = complex(zin)
        r.update(nf_db=rf.db(f), f1_rg1=(n_rg / src) ** 2, f1_lg1=(n_lg / src) ** 2,
                 f1_ls1=(n_ls / src) ** 2, f1_m1=(n_m / src) ** 2, zin=zin,
                 s11_db=20 * math.log10(abs((zin - 50) / (zin + 50))))
    return info, rows
