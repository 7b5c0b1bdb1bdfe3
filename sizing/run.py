import argparse
import datetime
import os
import sys
import time

import numpy as np

from . import kit, report, spice, stage1, sweep

COMMAND = "python3 -m sizing.run"
CURRENTS = (450e-6, 500e-6)
DESIGN = {"M1 (first cut)": (2, 81, 450e-6), "M2 (first cut)": (2, 90, 500e-6)}


def main(argv=None):
    ap = argparse.ArgumentParser(description="noise-measure sweep and sizing report")
    ap.add_argument("--build", default="build/sizing", help="parent of the run folder")
    ap.add_argument("--doc", default="doc", help="where sizing.md and the PNG go")
    ap.add_argument("--workers", type=int, default=3, help="parallel ngspice runs (<= 3)")
    a = ap.parse_args(argv)
    if not 1 <= a.workers <= 3:
        ap.error("--workers must be 1, 2 or 3")
    now = datetime.datetime.now()
    run_name = "run-" + now.strftime("%Y%m%d-%H%M%S")
    build = os.path.join(a.build, run_name)
    t0 = time.time()
    try:
        kit.header()          # fail early, naming the missing kit file
        pts = sweep.plan(currents=CURRENTS, extra=tuple(DESIGN.values()))
        rows = sweep.run_sweep(os.path.join(build, "sweep"), pts, workers=a.workers)
        report.write_csv(os.path.join(build, "sweep.csv"), rows)
        cex = list(np.round(np.arange(0, 801e-15, 25e-15), 18))
        # the input stage against CEX1: the first-cut M1, and the least-M sizes at 450 uA
        # (unconstrained and within DR-1's sigma budget) when they differ from it
        cands = [("first-cut M1", DESIGN["M1 (first cut)"])]
        b, _ = report.least_m(rows, 450e-6)
        bc, _ = report.least_m(rows, 450e-6, sigma_max=report.SIGMA_BUDGET)
        for label, r in (("least M within DR-1", bc), ("least M", b)):
            if all((r["wf"], r["nf"]) != (c[1][0], c[1][1]) for c in cands):
                cands.append((label, (r["wf"], r["nf"], 450e-6)))
        runs = []
        for k, (label, (wf, nf, i)) in enumerate(cands):
            info, srows = stage1.cex1_curve(os.path.join(build, f"stage1_{k}"), cex, current=i,
                                            wf=wf, nf=nf)
            report.write_csv(os.path.join(build, f"stage1_{k}.csv"), srows)
            runs.append((label, info, srows))
        os.makedirs(a.doc, exist_ok=True)
        bests, bests_c, b1 = report.markdown(os.path.join(a.doc, "sizing.md"), rows, runs,
                                             COMMAND, build, now.strftime("%Y-%m-%d %H:%M"),
                                             CURRENTS, DESIGN)
        report.contour_png(os.path.join(a.doc, "sizing_contour.png"), rows, CURRENTS[0],
                           f"{COMMAND}, {build}")
    except (kit.KitError, spice.SpiceError, ValueError) as e:
        print(f"sizing: FAILED: {e}", file=sys.stderr)
        return 1
    print(f"sizing: {len(rows)} points in {time.time() - t0:.0f} s; run folder {build}")
    for i in bests:
        for tag, b in (("least M", bests[i]), ("least M within DR-1", bests_c[i])):
            print(f"sizing: {tag} at {i * 1e6:g} uA: {b['nf']} x {b['wf']:g} um, J {b['j']:.3g} "
                  f"uA/um, M {b['m']:.4f}, NFmin {b['nfmin_db']:.3f} dB, G {b['g_db']:.2f} dB")
    for label, b in b1.items():
        if b is None:
            print(f"sizing: input stage, {label}: no CEX1 point matches 50 ohm")
            continue
        print(f"sizing: input stage, {label}: least NF at CEX1 {b['cex1'] * 1e15:.0f} fF, NF "
              f"{b['nf_db']:.3f} dB, LG1 {b['lg1'] * 1e9:.2f} nH, LS1 {b['ls1'] * 1e9:.3f} nH")
    return 0


if __name__ == "__main__":
    sys.exit(main())
