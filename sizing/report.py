import csv
import math
import os

import numpy as np


def _fmt(v, nd=3):
    if v is None:
        return "-"
    if isinstance(v, complex):
        return f"{v.real:.1f}{'+' if v.imag >= 0 else '-'}j{abs(v.imag):.1f}"
    if isinstance(v, (float, np.floating)):
        return f"{v:.{nd}g}"
    return str(v)


def write_csv(path, rows):
    keys = list(rows[0].keys())
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=keys)
        w.writeheader()
        for r in rows:
            w.writerow({k: r[k] for k in keys})


SIGMA_BUDGET = 0.033   # the architecture's stage-current sigma budget (DR-1)
GM_ID_MODERATE = 10.0  # 1/V: below it the threshold-only estimate of sigma does not hold (DR-1
                       # asks for moderate inversion; the current factor's mismatch, which the
                       # estimate omits, grows as gm/Id falls)


def least_m(rows, current, tag="stage", sigma_max=None, gm_id_min=None):
    sel = [r for r in rows if r["tag"] == tag and abs(r["id"] - current) < 1e-3 * current]
    if not sel:
        raise ValueError(f"no sweep point at {current * 1e6:g} uA")
    if sigma_max is not None:
        cand = [r for r in sel if r["sigma_i"] <= sigma_max and r["gm_id"] >= GM_ID_MODERATE]
    elif gm_id_min is not None:
        cand = [r for r in sel if r["gm_id"] >= gm_id_min]
    else:
        cand = sel
    if not cand:
        raise ValueError(f"no sweep point at {current * 1e6:g} uA within sigma {sigma_max} "
                         f"and gm/Id {gm_id_min}")
    b = min(cand, key=lambda r: r["m"])
    # at the sweep's edge when no swept size of the same finger width is denser or sparser
    same = [r for r in sel if r["wf"] == b["wf"]]
    b["edge"] = b["j"] in (max(r["j"] for r in same), min(r["j"] for r in same))
    return b, sel


def find(rows, wf, nf, current):
    for r in rows:
        if r["wf"] == wf and r["nf"] == nf and abs(r["id"] - current) < 1e-3 * current:
            return r
    return None


def contour_png(path, rows, current, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    best, sel = least_m(rows, current)
    x = np.array([r["wf"] for r in sel], dtype=float)
    y = np.log10([r["j"] for r in sel])
    z = np.array([r["m"] for r in sel])
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    cs = ax.tricontourf(x, y, z, levels=14, cmap="viridis")
    ax.tricontour(x, y, z, levels=14, colors="k", linewidths=0.3)
    ax.plot(x, y, "w.", ms=2)
    ax.plot(best["wf"], math.log10(best["j"]), "r*", ms=10,
            label=f"least M {best['m']:.3f}: {best['nf']} x {best['wf']:g} um")
    bc, _ = least_m(rows, current, sigma_max=SIGMA_BUDGET)
    ax.plot(bc["wf"], math.log10(bc["j"]), "o", mfc="none", mec="r", ms=8,
            label=f"least M within DR-1 {bc['m']:.3f}: {bc['nf']} x {bc['wf']:g} um")
    for r in sel:
        if (r["wf"], r["nf"]) == (2, 81):
            ax.plot(2, math.log10(r["j"]), "s", mfc="none", mec="w", ms=7,
                    label=f"first-cut M1 {r['m']:.3f}: 81 x 2 um")
    fig.colorbar(cs, ax=ax, label="noise measure M (RG counted)")
    yt = [2, 3, 5, 10, 20, 50, 100, 200]
    ax.set_yticks(np.log10(yt))
    ax.set_yticklabels([str(v) for v in yt])
    ax.set_xlabel("finger width (um), L = 0.15 um")
    ax.set_ylabel("current density (uA/um)")
    ax.set_title(f"nfet_01v8 at 2.44 GHz, {current * 1e6:g} uA, tt 27 C", fontsize=9)
    ax.legend(loc="lower right", fontsize=6, framealpha=0.8)
    fig.text(0.01, 0.01, f"run: {run_name}", fontsize=6)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def _best_row(a, label, b):
    a(f"| {label}{' (sweep edge)' if b.get('edge') else ''} | {b['wf']:g} | {b['nf']} | {b['w']:.4g} | {b['j']:.3g} | {b['vg']:.4f} | "
      f"{b['m']:.4f} | {b['nfmin_db']:.3f} | {b['g_db']:.2f} ({b['gkind']}) | {b['k']:.3f} | "
      f"{b['gm_id']:.1f} | {b['ft'] / 1e9:.2f} | {b['rg']:.3g} | {100 * b['sigma_i']:.1f} |")


def _stage1_summary(a, stage1_runs):
    a("| M1 | current | Cgs1 (fF) | RG1 (ohm) | CEX1 of least NF (fF) | Ct (fF) | LG1 (nH) | "
      "LS1 (nH) | NF (dB) |")
    a("|---|---|---|---|---|---|---|---|---|")
    b1 = {}
    for label, s, srows in stage1_runs:
        ok = [r for r in srows if r["ls1"] is not None]
        if not ok:
            b1[label] = None
            a(f"| {label}: {s['nf']} x {s['wf']:g} um | {s['current'] * 1e6:g} uA | "
              f"{s['cgs1'] * 1e15:.1f} | {s['rg1']:.3g} | no CEX1 of "
              f"{srows[0]['cex1'] * 1e15:.0f} to {srows[-1]['cex1'] * 1e15:.0f} fF matches 50 ohm "
              f"with Q = 8 inductors | | | | |")
            continue
        b = min(ok, key=lambda r: r["nf_db"])
        b1[label] = b
        a(f"| {label}: {s['nf']} x {s['wf']:g} um | {s['current'] * 1e6:g} uA | "
          f"{s['cgs1'] * 1e15:.1f} | {s['rg1']:.3g} | {b['cex1'] * 1e15:.0f} | "
          f"{b['ct'] * 1e15:.0f} | {b['lg1'] * 1e9:.2f} | {b['ls1'] * 1e9:.3f} | "
          f"{b['nf_db']:.3f} |")
    return b1


def _stage1_details(a, stage1_runs, b1):
    for label, s, srows in stage1_runs:
        a("")
        a(f"### {label}: M1 = {s['nf']} fingers x {s['wf']:g} um at {s['current'] * 1e6:g} uA")
        a("")
        a(f"Vgs {s['vg']:.4f} V, gm {s['gm'] * 1e3:.2f} mS, Cgs1 {s['cgs1'] * 1e15:.1f} fF, "
          f"Cgd1 {s['cgd1'] * 1e15:.1f} fF, RG1 {s['rg1']:.3g} ohm, drain load {s['rl']:.0f} ohm.")
        a("")
        a("| CEX1 (fF) | Ct (fF) | LG1 (nH) | LS1 (nH) | LG1+LS1 (nH) | NF (dB) | S11 (dB) | "
          "F-1: RG1 | LG1 | LS1 | M1 |")
        a("|---|---|---|---|---|---|---|---|---|---|---|")
        for r in srows:
            if r["ls1"] is None:
                a(f"| {r['cex1'] * 1e15:.0f} | {r['ct'] * 1e15:.0f} | - | - | - | no match: "
                  f"no LS1 in 0-10 nH gives 50 ohm | | | | | |")
                continue
            a(f"| {r['cex1'] * 1e15:.0f} | {r['ct'] * 1e15:.0f} | {r['lg1'] * 1e9:.2f} | "
              f"{r['ls1'] * 1e9:.3f} | {(r['lg1'] + r['ls1']) * 1e9:.2f} | {r['nf_db']:.3f} | "
              f"{r['s11_db']:.1f} | {r['f1_rg1']:.3f} | {r['f1_lg1']:.3f} | "
              f"{r['f1_ls1']:.3f} | {r['f1_m1']:.3f} |")
        b = b1[label]
        if b is None:
            continue
        a("")
        a(f"Least NF: CEX1 = {b['cex1'] * 1e15:.0f} fF (Ct = {b['ct'] * 1e15:.0f} fF), "
          f"NF = {b['nf_db']:.3f} dB, LG1 = {b['lg1'] * 1e9:.2f} nH, LS1 = {b['ls1'] * 1e9:.3f} nH "
          f"(LG1 + LS1 = {(b['lg1'] + b['ls1']) * 1e9:.2f} nH; the architecture keeps it "
          f"<= 18 nH).")


BEST_HEAD = ("| case | finger width (um) | fingers | W (um) | J (uA/um) | Vgs (V) | M | NFmin (dB) | "
             "G (dB) | K | gm/Id (1/V) | fT (GHz) | RG (ohm) | sigma I (%, DR-1 est.) |\n"
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")


def markdown(path, rows, stage1_runs, command, build, stamp, currents, design_points):
    L = []
    a = L.append
    a("<!-- Generated file: written by sizing/report.py through `" + command + "`; "
      "do not edit by hand. -->")
    a("# nestmatch_lna sizing: minimum noise measure")
    a("")
    a(f"Generated by `{command}` on {stamp}; run folder `{build}` (decks, logs, Touchstone "
      "files and sweep.csv; not committed). Corner tt, 1.8 V, 27 C; every figure below is from "
      "ngspice with the kit's BSIM model, which omits induced gate noise (the specification's "
      "section 6), so NFmin is optimistic and Re(Zopt) small.")
    a("")
    a("## Method (the specification's section 2; the architecture, section Sizing)")
    a("")
    a("- Device: nfet_01v8, L = 0.15 um, nf fingers of width wf (w = nf*wf), source and bulk "
      "grounded, drain at 1.8 V through an ideal bias tee; junctions ad = as = 0.31*w/2, "
      "pd = ps = w + 0.62*nf. Its gate resistance RG = 48.2*wf/(3*nf*0.15) ohm (contacted at "
      "one end, DR-4) is a noisy series resistor at the gate, inside the two-port.")
    a("- Bias: the gate voltage giving the stage current at Vds = 1.8 V, from a .dc sweep.")
    a("- G: .sp at 2.44 GHz (50 ohm ports), written to a Touchstone file and read back with "
      "scikit-rf; G = MAG where Rollett K >= 1, else MSG = |S21/S12|.")
    a("- NFmin: .noise at 8 source impedances around ngspice's own Zopt, the source resistor "
      "held at 290 K (dtemp), F = (total/source)^2 of the output noise; "
      "F = Fmin + Rn/Gs*|Ys - Yopt|^2 fitted by least squares (fit rms: relative error of F). "
      "ngspice's .sp noise parameters (NFmin referred to 290 K) are printed beside as a cross-check.")
    a("- M = (10^(NFmin/10) - 1)/(1 - 10^(-G/10)) (\"An Ultra-Low-Power 24 GHz Low-Noise "
      "Amplifier Using 0.13 um CMOS Technology\", section II-A, eq. 1).")
    a("- Capacitances Cgs (gate to source and bulk) and Cgd are read from the Y matrix; "
      "fT = gm/(2*pi*(Cgs + Cgd)).")
    a("")
    a("## Least noise measure at each stage's current")
    a("")
    a("The specification's criterion picks the least M over finger width and count at each "
      "stage current (J = I/(wf*nf)). 'sigma I' is an estimate of the stage current's "
      "mismatch from DR-1's figures (stage and a replica of half its width at the same density; "
      "not a mismatch run); the architecture budgets it at 3.3 % or less, which the "
      "unconstrained least-M size does not meet. The second row at each current is the least M "
      "among the swept sizes whose estimate is within that budget and which sit at moderate "
      "inversion (gm/Id >= 10 1/V), where the threshold-only estimate holds; below it the "
      "current factor's mismatch, which the estimate leaves out, grows. 'sweep edge' marks a "
      "least M at the densest or sparsest swept size of its finger width: the true optimum "
      "lies beyond the sweep.")
    a("")
    a(BEST_HEAD)
    bests, bests_c = {}, {}
    for i in currents:
        b, _ = least_m(rows, i)
        bc, _ = least_m(rows, i, sigma_max=SIGMA_BUDGET)
        bests[i], bests_c[i] = b, bc
        _best_row(a, f"{i * 1e6:g} uA, least M", b)
        _best_row(a, f"{i * 1e6:g} uA, least M with sigma I <= 3.3 %, gm/Id >= 10", bc)
    for label, (wf, nf, i) in design_points.items():
        r = find(rows, wf, nf, i)
        if r is None:
            raise ValueError(f"design point {label} missing from the sweep")
        _best_row(a, f"{label}, {i * 1e6:g} uA", r)
    a("")
    for i in currents:
        a(f"Optimum current density at {i * 1e6:g} uA: {bests[i]['j']:.3g} uA/um "
          f"({bests[i]['nf']} x {bests[i]['wf']:g} um); within the DR-1 budget: "
          f"{bests_c[i]['j']:.3g} uA/um ({bests_c[i]['nf']} x {bests_c[i]['wf']:g} um).")
    a("")
    a("Every swept point has K < 1 at 2.44 GHz, so G is MSG = |S21/S12| = |Y21/Y12|, which a "
      "series gate resistance does not change: RG enters M through NFmin only.")
    a("")
    a("## Gate-bias sweep at fixed total width")
    a("")
    a("Least M over the gate bias (current free) for each finger width, total width near "
      "162 um; the J of least M is the device's optimum current density without a power limit.")
    a("")
    a("| finger width (um) | fingers | J of least M (uA/um) | Id (mA) | Vgs (V) | M | NFmin (dB) | "
      "G (dB) | M at 2.8 uA/um |")
    a("|---|---|---|---|---|---|---|---|---|")
    bias = [r for r in rows if r["tag"] == "bias"]
    for wf in sorted({r["wf"] for r in bias}):
        sel = [r for r in bias if r["wf"] == wf]
        b = min(sel, key=lambda r: r["m"])
        edge = " (sweep edge)" if b is max(sel, key=lambda r: r["j"]) else ""
        low = min(sel, key=lambda r: abs(math.log(r["j"] / 2.8)))
        a(f"| {wf:g} | {b['nf']} | {b['j']:.3g}{edge} | {b['id'] * 1e3:.3g} | {b['vg']:.3f} | "
          f"{b['m']:.4f} | {b['nfmin_db']:.3f} | {b['g_db']:.2f} | {low['m']:.4f} "
          f"(at {low['j']:.3g}) |")
    a("")
    a("At fixed total width and bias, M rises with finger width: RG grows as wf^2 at fixed W "
      "(DR-4).")
    a("")
    a("## Input stage: NF at a 50 ohm source against CEX1 (DR-8)")
    a("")
    a("LG1 and LS1 have Q = 8; LG1 cancels Im(Zin), LS1 sets Re(Zin) = 50 ohm at each CEX1 (Zin "
      "seen through RG1 and LG1's loss). M1's drain load is a noiseless resistor 4/gm1 (the "
      "architecture's Av1 <= 4 budget, so Cgd's Miller share is at the budget); stage 2 is not "
      "attached, and the match is closed on the whole chain in the schematic (DR-7). CEX1 and "
      "CIN are ideal capacitors here, CIN = 10*Ct. NF is from .noise with a 290 K source; F - 1 "
      "is split by element; S11 is from an .ac run of the same stage. Ct = Cgs1 + CEX1, Cgs1 "
      "from M1's Y matrix.")
    a("")
    b1 = _stage1_summary(a, stage1_runs)
    _stage1_details(a, stage1_runs, b1)
    a("")
    a("## What the report recommends")
    a("")
    i = currents[0]
    bc = bests_c[i]
    lab = next((l for l, s, _ in stage1_runs if (s["wf"], s["nf"]) == (bc["wf"], bc["nf"])), None)
    a(f"- Input device at {i * 1e6:g} uA: {bc['nf']} fingers x {bc['wf']:g} um (W = "
      f"{bc['w']:.4g} um, J = {bc['j']:.3g} uA/um), the least M within DR-1's budget "
      f"(M {bc['m']:.4f}, NFmin {bc['nfmin_db']:.3f} dB, G {bc['g_db']:.2f} dB MSG, "
      f"RG1 {bc['rg']:.3g} ohm).")
    if lab and b1.get(lab):
        b = b1[lab]
        a(f"- With it, CEX1 = {b['cex1'] * 1e15:.0f} fF (Ct = {b['ct'] * 1e15:.0f} fF), "
          f"LG1 = {b['lg1'] * 1e9:.2f} nH, LS1 = {b['ls1'] * 1e9:.3f} nH, NF of the input stage "
          f"{b['nf_db']:.3f} dB at a 50 ohm source (this sizing's stage model, above).")
    for label, s, _ in stage1_runs:
        if label.startswith("first-cut") and b1.get(label):
            b = b1[label]
            a(f"- If the first-cut M1 ({s['nf']} x {s['wf']:g} um) stays: CEX1 = "
              f"{b['cex1'] * 1e15:.0f} fF, LG1 = {b['lg1'] * 1e9:.2f} nH, "
              f"LS1 = {b['ls1'] * 1e9:.3f} nH, NF {b['nf_db']:.3f} dB.")
    i2 = currents[-1]
    a(f"- Second stage at {i2 * 1e6:g} uA: {bests_c[i2]['nf']} x {bests_c[i2]['wf']:g} um "
      f"(M {bests_c[i2]['m']:.4f}) by the same rule; the interstage match and P1dB (DR-9) "
      f"decide it in the schematic.")
    a("- The unconstrained least M is not a usable size: it sits at the sweep's dense edge, "
      "fails DR-1 (its sigma estimate is above 3.3 % or its gm/Id below 10 1/V, far from "
      "moderate inversion), and its input stage has no 50 ohm match with Q = 8 inductors. In "
      "the kit's model (no induced gate noise) M falls with current density up to the sweep's "
      "230 uA/um, so the optimum current density the criterion alone gives is at or beyond the "
      "sweep; the usable optimum is the constrained one.")
    a("")
    a("## Whole sweep")
    a("")
    a("'stage' rows sweep the finger count at a stage current; 'bias' rows sweep the gate bias "
      "of a device near 162 um. NFmin(sp) and Rn(sp) are ngspice's .sp noise parameters "
      "(both referred to 290 K), the cross-check of the fit.")
    a("")
    a("| sweep | wf (um) | nf | W (um) | Id (uA) | J (uA/um) | Vgs (V) | gm/Id | fT (GHz) | "
      "RG (ohm) | K | G (dB) | NFmin (dB) | NFmin(sp) (dB) | Rn (ohm) | Rn(sp) (ohm) | "
      "Zopt (ohm) | fit rms | M | sigma I (%) |")
    a("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for r in sorted(rows, key=lambda r: (r["tag"], round(r["id"] * 1e6) if r["tag"] == "stage"
                                          else 0, r["wf"], r["j"])):
        a(f"| {r['tag']} | {r['wf']:g} | {r['nf']} | {r['w']:.4g} | {r['id'] * 1e6:.4g} | "
          f"{r['j']:.3g} | {r['vg']:.4f} | {r['gm_id']:.1f} | {r['ft'] / 1e9:.2f} | "
          f"{r['rg']:.3g} | {r['k']:.3f} | {r['g_db']:.2f} {r['gkind']} | {r['nfmin_db']:.3f} | "
          f"{r['nfmin_sp_db']:.3f} | {r['rn']:.4g} | {r['rn_sp']:.4g} | {_fmt(r['zopt'])} | "
          f"{r['fit_rms']:.1e} | {r['m']:.4f} | {100 * r['sigma_i']:.1f} |")
    a("")
    a("![M over finger width and current density](sizing_contour.png)")
    a("")
    a(f"Figure: doc/sizing_contour.png, M over finger width and current density at "
      f"{currents[0] * 1e6:g} uA, from the run above.")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return bests, bests_c, b1


def _stack_row(a, label, r, edge=False):
    a(f"| {label}{' (sweep edge)' if edge else ''} | {r['wf']:g} | {r['nf']} | {r['w']:.4g} | "
      f"{r['j']:.3g} | {r['vg']:.4f} | {r['vdsat']:.3f} | {r['gm'] * 1e3:.2f} | "
      f"{r['gm_id']:.1f} | {r['m']:.4f} | {r['nfmin_db']:.3f} | {r['g_db']:.2f} ({r['gkind']}) | "
      f"{r['k']:.3f} | {r['ft'] / 1e9:.2f} | {r['rg']:.3g} | {r['cgs'] * 1e15:.1f} | "
      f"{r['cgd'] * 1e15:.1f} |")


STACK_HEAD = ("| case | finger width (um) | fingers | W (um) | J (uA/um) | Vgs (V) | Vdsat (V) | "
              "gm (mS) | gm/Id (1/V) | M | NFmin (dB) | G (dB) | K | fT (GHz) | RG (ohm) | "
              "Cgs (fF) | Cgd (fF) |\n"
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")


def _narrowest_best(rows, tag):
    """True when, at every swept count, the narrowest finger width has the least M among the
    widths swept at about the same density."""
    sel = [r for r in rows if r["tag"] == tag]
    wfs = sorted({r["wf"] for r in sel})
    narrow = [r for r in sel if r["wf"] == wfs[0]]
    for r in narrow:
        for wf in wfs[1:]:
            near = min((q for q in sel if q["wf"] == wf),
                       key=lambda q: abs(math.log(q["j"] / r["j"])))
            if abs(math.log(near["j"] / r["j"])) < 0.1 and near["m"] < r["m"]:
                return False
    return True


def markdown_stack(path, rows, stage1_runs, command, build, stamp, current, v_m, design_points):
    L = []
    a = L.append
    i_ua = current * 1e6
    a("<!-- Generated file: written by sizing/report.py through `" + command + "`; "
      "do not edit by hand. -->")
    a("# nestmatch_lna sizing: the current-reuse variant's stages")
    a("")
    a(f"Generated by `{command}` on {stamp}; run folder `{build}` (decks, logs, Touchstone "
      "files and sweep.csv; not committed). Corner tt, 1.8 V, 27 C. Every figure below is from "
      "ngspice with the kit's BSIM model, which omits induced gate noise, so NFmin is "
      "optimistic and Re(Zopt) small.")
    a("")
    a(f"The variant stacks M2 on M1, so both stages carry the same current. They are sized at "
      f"{i_ua:g} uA, which is what 1.65 mW at 1.8 V leaves after the stacked replica (about "
      "240 uA), the mirror and the vb2 diode. The noise measure M, its fit and G are found as "
      "in doc/sizing.md. This page covers what differs.")
    a("")
    a("## Method")
    a("")
    a("Every finger is a separate instance of nfet_01v8 (nf = 1, w = the finger width), as "
      "extraction gives them and as lna_cr_stage1 writes M1. The kit's model has a body "
      "resistance network (rbodymod = 1, 50 ohm per branch) in every instance whatever its "
      "width, so one instance with nf fingers carries one network where separate fingers carry "
      "one each in parallel. The rows marked 'one instance' repeat the first cuts written with "
      "nf, to show the difference. RG = 48.2*wf/(3*nf*0.15) ohm (contacted at one end, DR-4) is "
      "lumped at the common gate, which is exact for identical fingers in parallel.")
    a("")
    a("Each stage is swept at its own DC conditions in the stack. Note that M1's drain sits at "
      "the mid node, not at the supply.")
    a("")
    a("| stage | drain-source (V) | source-bulk (V) | reason |")
    a("|---|---|---|---|")
    a(f"| M1 | {v_m:.2f} | 0 | the drain is at m, held near {v_m:.2f} V; LD1's and LS1's DC "
      "drops are neglected |")
    a(f"| M2 | {1.8 - v_m:.2f} | {v_m:.2f} | the source is at m and the bulk at vss; the drain is "
      "at 1.8 V through LD2 |")
    a("")
    wfs = sorted({r["wf"] for r in rows if r["tag"] == "M1"})
    js = [r["j"] for r in rows if r["tag"] in ("M1", "M2")]
    a(f"The finger widths are {', '.join(f'{w:g}' for w in wfs)} um (DR-35 asks for 5 um or "
      f"more), and the finger counts give densities from {min(js):.2g} to {max(js):.3g} uA/um at "
      f"{i_ua:g} uA. The gate bias comes from a .dc sweep of one finger at its share of the "
      "current. Moderate inversion is taken as gm/Id >= 10 1/V, as in doc/sizing.md.")
    a("")
    a("## Mismatch")
    a("")
    a("This report gives no sigma estimate. DR-1's estimate is a threshold-only figure for one "
      "wide instance against a replica at half its width, while the variant's fingers are "
      "separate instances whose mismatch terms the kit takes per instance (one instance with nf "
      "reads 1.2 to 1.5 times low against them), and its replica is a fixed current of about "
      "240 uA. The mismatch is judged by the idle bench's 30 samples. The stack current's spread "
      "is set by M1 against the replica's copy of M1. A move of M1's density moves the "
      "replica's density with it, so at 240 uA a denser M1 leaves the replica less area and "
      "needs that run again. M2's spread against its own copy moves V(m) rather than the stack "
      "current.")
    a("")
    a(f"## Least noise measure at {i_ua:g} uA")
    a("")
    a("'sweep edge' marks a least M at the densest or sparsest swept size of its finger width.")
    a("")
    a(STACK_HEAD)
    found = []
    best = {}
    for stage in ("M1", "M2"):
        b, _ = least_m(rows, current, tag=stage)
        bc, _ = least_m(rows, current, tag=stage, gm_id_min=GM_ID_MODERATE)
        best[stage] = bc
        _stack_row(a, f"{stage}, least M", b, b["edge"])
        _stack_row(a, f"{stage}, least M with gm/Id >= 10", bc, bc["edge"])
        found += [(f"{stage} least M", b), (f"{stage} least M with gm/Id >= 10", bc)]
        label = f"{stage} (first cut)"
        _, wf, nf = design_points[label]
        for tag, text in ((stage, label), (f"{stage} one instance", f"{label}, one instance")):
            r = _find_tag(rows, tag, wf, nf, current)
            _stack_row(a, text, r)
            found.append((text, r))
    a("")
    for stage in ("M1", "M2"):
        a(f"The optimum current density of {stage} in moderate inversion is "
          f"{best[stage]['j']:.3g} uA/um ({best[stage]['nf']} x {best[stage]['wf']:g} um).")
    a("")
    for stage in ("M1", "M2"):
        if _narrowest_best(rows, stage):
            a(f"At every swept density of {stage}, M is least at the narrowest finger width, "
              "because RG grows with the finger width at a fixed density.")
        else:
            a(f"At some densities of {stage} a finger wider than the narrowest swept gives a "
              "lower M (see the whole sweep).")
    a("")
    a("Every swept point has K < 1 at 2.44 GHz, so G is MSG." if all(
        r["k"] < 1 for r in rows) else "G is MAG where K >= 1, else MSG.")
    a("")
    a("## Input stage: NF at a 50 ohm source against CEX1")
    a("")
    a(f"The stage is the one of doc/sizing.md (LG1 and LS1 of Q = 8, a noiseless drain load "
      f"4/gm1 for Av1 = 4, CIN = 10*Ct, ideal CEX1 and CIN), with M1's fingers separate and its "
      f"drain held at {v_m:.2f} V. The candidates are the first cut and every swept count of "
      f"{best['M1']['wf']:g} um fingers with gm/Id >= 10.")
    a("")
    b1 = _stage1_summary(a, stage1_runs)
    matched = [(label, b) for label, b in b1.items() if b is not None]
    first = stage1_runs[0][0]
    top = min(matched, key=lambda lb: lb[1]["nf_db"])[0] if matched else None
    _stage1_details(a, [run for run in stage1_runs if run[0] in (first, top)], b1)
    a("")
    a("## Second stage: its load on d1")
    a("")
    a("M2's gate capacitance loads d1 and sets LD1 (DR-22). Cgs2 (gate to source and bulk, both "
      "AC-grounded in the stack) is the load itself, and Cgd2 adds to it with stage 2's "
      f"Miller factor. The rows are the swept counts of {best['M2']['wf']:g} um fingers from the "
      "first cut to the least M in moderate inversion.")
    a("")
    a("| fingers | J (uA/um) | gm (mS) | gm/Id (1/V) | M | NFmin (dB) | G (dB) | Cgs2 (fF) | "
      "Cgd2 (fF) | RG2 (ohm) |")
    a("|---|---|---|---|---|---|---|---|---|---|")
    _, wf2, nf2 = design_points["M2 (first cut)"]
    wf_b = best["M2"]["wf"]
    lo, hi = sorted((best["M2"]["j"], _find_tag(rows, "M2", wf2, nf2, current)["j"]))
    ladder = [r for r in rows if r["tag"] == "M2" and r["wf"] == wf_b and lo <= r["j"] <= hi]
    if wf_b != wf2:
        ladder.append(_find_tag(rows, "M2", wf2, nf2, current))
    for r in sorted(ladder, key=lambda r: r["j"]):
        mark = " (first cut)" if (r["wf"], r["nf"]) == (wf2, nf2) else ""
        a(f"| {r['nf']} x {r['wf']:g} um{mark} | {r['j']:.3g} | {r['gm'] * 1e3:.2f} | "
          f"{r['gm_id']:.1f} | {r['m']:.4f} | {r['nfmin_db']:.3f} | {r['g_db']:.2f} | "
          f"{r['cgs'] * 1e15:.1f} | {r['cgd'] * 1e15:.1f} | {r['rg']:.3g} |")
    a("")
    a("## Findings")
    a("")
    r1 = _find_tag(rows, "M1", *design_points["M1 (first cut)"][1:], current)
    bc = best["M1"]
    a(f"- M1's least M in moderate inversion is {bc['nf']} x {bc['wf']:g} um (M {bc['m']:.4f}, "
      f"NFmin {bc['nfmin_db']:.3f} dB, RG1 {bc['rg']:.3g} ohm) against the first cut's "
      f"{r1['nf']} x {r1['wf']:g} um (M {r1['m']:.4f}, NFmin {r1['nfmin_db']:.3f} dB).")
    lab_bc = next((label for label, s, _ in stage1_runs
                   if (s["wf"], s["nf"]) == (bc["wf"], bc["nf"])), None)
    if lab_bc and b1.get(lab_bc) is None:
        a("- That size has no 50 ohm match with Q = 8 inductors, so M alone does not size M1.")
    if b1.get(first):
        b = b1[first]
        a(f"- With the first-cut M1 the input stage reaches NF {b['nf_db']:.3f} dB at CEX1 = "
          f"{b['cex1'] * 1e15:.0f} fF (LG1 = {b['lg1'] * 1e9:.2f} nH, LS1 = "
          f"{b['ls1'] * 1e9:.3f} nH).")
    if top and top != first:
        b = b1[top]
        s = next(s for label, s, _ in stage1_runs if label == top)
        a(f"- The least input-stage NF among the candidates is {b['nf_db']:.3f} dB with "
          f"{s['nf']} x {s['wf']:g} um at CEX1 = {b['cex1'] * 1e15:.0f} fF (LG1 = "
          f"{b['lg1'] * 1e9:.2f} nH, LS1 = {b['ls1'] * 1e9:.3f} nH).")
    elif top == first:
        a("- No candidate gives a lower input-stage NF than the first cut.")
    rise = {}
    for stage in ("M1", "M2"):
        _, wf, nf = design_points[f"{stage} (first cut)"]
        rise[stage] = (_find_tag(rows, f"{stage} one instance", wf, nf, current)["nfmin_db"]
                       - _find_tag(rows, stage, wf, nf, current)["nfmin_db"])
    a(f"- Written as one instance with nf, the first-cut M1 reads NFmin {rise['M1']:.3f} dB "
      f"higher and the first-cut M2 {rise['M2']:.3f} dB higher than as separate fingers, which "
      "is how extraction gives them.")
    r2 = _find_tag(rows, "M2", wf2, nf2, current)
    b2 = best["M2"]
    a(f"- M2's least M in moderate inversion is {b2['nf']} x {b2['wf']:g} um (M {b2['m']:.4f}, "
      f"Cgs2 {b2['cgs'] * 1e15:.1f} fF, gm {b2['gm'] * 1e3:.2f} mS) against the first cut's "
      f"{r2['nf']} x {r2['wf']:g} um (M {r2['m']:.4f}, Cgs2 {r2['cgs'] * 1e15:.1f} fF, gm "
      f"{r2['gm'] * 1e3:.2f} mS). The interstage match, S21 and P1dB decide it in the schematic.")
    a("")
    a("## Whole sweep")
    a("")
    a("NFmin(sp) is ngspice's own .sp figure referred to 290 K, the cross-check of the fit.")
    a("")
    a("| stage | wf (um) | nf | J (uA/um) | Vgs (V) | Vdsat (V) | gm/Id | fT (GHz) | RG (ohm) | "
      "G (dB) | NFmin (dB) | NFmin(sp) (dB) | Rn (ohm) | Zopt (ohm) | fit rms | M | Cgs (fF) |")
    a("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for r in sorted(rows, key=lambda r: (r["tag"], r["wf"], r["j"])):
        a(f"| {r['tag']} | {r['wf']:g} | {r['nf']} | {r['j']:.3g} | {r['vg']:.4f} | "
          f"{r['vdsat']:.3f} | {r['gm_id']:.1f} | {r['ft'] / 1e9:.2f} | {r['rg']:.3g} | "
          f"{r['g_db']:.2f} | {r['nfmin_db']:.3f} | {r['nfmin_sp_db']:.3f} | {r['rn']:.4g} | "
          f"{_fmt(r['zopt'])} | {r['fit_rms']:.1e} | {r['m']:.4f} | {r['cgs'] * 1e15:.1f} |")
    a("")
    a("![M over finger width and current density, M1 and M2](sizing_cr_contour.png)")
    a("")
    a(f"Figure: doc/sizing_cr_contour.png, M over finger width and current density of each "
      f"stage at {i_ua:g} uA, from the run above.")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return dict(rows=found, stage1=[(label, b1[label]) for label, _, _ in stage1_runs])


def _find_tag(rows, tag, wf, nf, current):
    for r in rows:
        if (r["tag"], r["wf"], r["nf"]) == (tag, wf, nf) and abs(r["id"] / current - 1) < 1e-3:
            return r
    raise ValueError(f"design point {tag} {nf} x {wf:g} um missing from the sweep")


def contour_png_stack(path, rows, current, design_points, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(9.6, 3.8), dpi=100, sharey=True)
    for ax, stage in zip(axes, ("M1", "M2")):
        sel = [r for r in rows if r["tag"] == stage]
        x = np.array([r["wf"] for r in sel], dtype=float)
        y = np.log10([r["j"] for r in sel])
        z = np.array([r["m"] for r in sel])
        cs = ax.tricontourf(x, y, z, levels=14, cmap="viridis")
        ax.tricontour(x, y, z, levels=14, colors="k", linewidths=0.3)
        ax.plot(x, y, "w.", ms=2)
        bc, _ = least_m(rows, current, tag=stage, gm_id_min=GM_ID_MODERATE)
        ax.plot(bc["wf"], math.log10(bc["j"]), "r*", ms=10,
                label=f"least M, gm/Id >= 10: {bc['m']:.3f}, {bc['nf']} x {bc['wf']:g} um")
        _, wf, nf = design_points[f"{stage} (first cut)"]
        r = _find_tag(rows, stage, wf, nf, current)
        ax.plot(wf, math.log10(r["j"]), "s", mfc="none", mec="w", ms=7,
                label=f"first cut: {r['m']:.3f}, {nf} x {wf:g} um")
        fig.colorbar(cs, ax=ax, label="noise measure M (RG counted)")
        yt = [1, 2, 3, 5, 10, 20, 50]
        ax.set_yticks(np.log10(yt))
        ax.set_yticklabels([str(v) for v in yt])
        ax.set_xlim(x.min() - 0.3, x.max() + 0.3)
        ax.set_xlabel("finger width (um), L = 0.15 um")
        ax.set_title(f"{stage}: Vds {sel[0]['vds']:.2f} V, Vsb {abs(sel[0]['vbs']):.2f} V",
                     fontsize=9)
        ax.legend(loc="upper right", fontsize=6, framealpha=0.8)
    axes[0].set_ylabel("current density (uA/um)")
    fig.suptitle(f"nfet_01v8 at 2.44 GHz, {current * 1e6:g} uA, separate fingers, tt 27 C",
                 fontsize=9)
    fig.text(0.01, 0.01, f"run: {run_name}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)
