import argparse
import datetime
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import kit, report, spice, stage1, sweep

COMMAND = "python3 -m sizing.run"
CURRENTS = (450e-6, 500e-6)
DESIGN = {"M1 (first cut)": (2, 81, 450e-6), "M2 (first cut)": (2, 90, 500e-6)}

TOPS = ("lna", "lna_cr")

# the variant's stack: one current through both stages, m held near 0.40 V
STACK = 600e-6
VDD = 1.8
V_M = 0.40
STACK_DESIGN = {"M1 (first cut)": ("M1", 5, 80), "M2 (first cut)": ("M2", 5, 40)}
STACK_BIAS = {
    "M1": sweep.Bias(V_M, 0.0, True, "m1_"),
    "M2": sweep.Bias(VDD - V_M, -V_M, True, "m2_"),
    "M1 one instance": sweep.Bias(V_M, 0.0, False, "m1nf_"),
    "M2 one instance": sweep.Bias(VDD - V_M, -V_M, False, "m2nf_"),
}
STACK_WFS = (5, 6, 8, 10)


def top_plan(top):
    """The sweep's points and the bias conditions of their tags for `top`."""
    if top == "lna":
        return sweep.plan(currents=CURRENTS, extra=tuple(DESIGN.values())), {}
    if top == "lna_cr":
        extra = tuple(STACK_DESIGN.values()) + tuple(
            (f"{stage} one instance", wf, nf) for stage, wf, nf in STACK_DESIGN.values())
        return sweep.plan_stack(STACK, wfs=STACK_WFS, extra=extra), STACK_BIAS
    raise ValueError(f"unknown top '{top}': the sizing script knows {', '.join(TOPS)}")


def print_stage1(results):
    for label, b in results:
        if b is None:
            print(f"sizing: input stage, {label}: no CEX1 point matches 50 ohm")
            continue
        print(f"sizing: input stage, {label}: least NF at CEX1 {b['cex1'] * 1e15:.0f} fF, NF "
              f"{b['nf_db']:.3f} dB, LG1 {b['lg1'] * 1e9:.2f} nH, LS1 {b['ls1'] * 1e9:.3f} nH")


def main(argv=None):
    ap = argparse.ArgumentParser(description="noise-measure sweep and sizing report")
    ap.add_argument("--top", default="lna", help=f"top to size: {', '.join(TOPS)} (default lna)")
    ap.add_argument("--build", default=None,
                    help="parent of the run folder (build/sizing, or build/sizing_cr for lna_cr)")
    ap.add_argument("--doc", default="doc", help="where the report and its PNG go")
    ap.add_argument("--workers", type=int, default=3, help="parallel ngspice runs (<= 3)")
    a = ap.parse_args(argv)
    if not 1 <= a.workers <= 3:
        ap.error("--workers must be 1, 2 or 3")
    try:
        pts, conds = top_plan(a.top)
    except ValueError as e:
        ap.error(str(e))
    if a.build is None:
        a.build = "build/sizing" if a.top == "lna" else "build/sizing_cr"
    now = datetime.datetime.now()
    run_name = "run-" + now.strftime("%Y%m%d-%H%M%S")
    build = os.path.join(a.build, run_name)
    if a.top == "lna_cr":
        return run_stack(a, pts, conds, build, now)
    t0 = time.time()
    try:
        kit.header()          # fail early, naming the missing kit file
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
    print_stage1(b1.items())
    return 0


def _cex1_job(args):
    folder, cex, wf, nf, bias = args
    return stage1.cex1_curve(folder, cex, current=STACK, wf=wf, nf=nf, bias=bias)


def run_stack(a, pts, conds, build, now):
    command = f"{COMMAND} --top lna_cr"
    t0 = time.time()
    try:
        kit.header()
        rows = sweep.run_sweep(os.path.join(build, "sweep"), pts, workers=a.workers, conds=conds)
        report.write_csv(os.path.join(build, "sweep.csv"), rows)

        # the input stage against CEX1: the first cut, and every count at the finger width of
        # least M that stays in moderate inversion
        cex = list(np.round(np.arange(0, 801e-15, 25e-15), 18))
        _, wf1, nf1 = STACK_DESIGN["M1 (first cut)"]
        b1, _ = report.least_m(rows, STACK, tag="M1", gm_id_min=report.GM_ID_MODERATE)
        counts = sorted({r["nf"] for r in rows if r["tag"] == "M1" and r["wf"] == b1["wf"]
                         and r["gm_id"] >= report.GM_ID_MODERATE}, reverse=True)
        cands = [("first-cut M1", wf1, nf1)] + [
            (f"{STACK * 1e6 / (b1['wf'] * nf):.3g} uA/um", b1["wf"], nf)
            for nf in counts if (b1["wf"], nf) != (wf1, nf1)]
        with ProcessPoolExecutor(max_workers=a.workers) as ex:
            jobs = [ex.submit(_cex1_job, (os.path.join(build, f"stage1_{k}"), cex, wf, nf,
                                          conds["M1"]))
                    for k, (_, wf, nf) in enumerate(cands)]
            runs = []
            for k, ((label, _, _), j) in enumerate(zip(cands, jobs)):
                info, srows = j.result()
                report.write_csv(os.path.join(build, f"stage1_{k}.csv"), srows)
                runs.append((label, info, srows))

        os.makedirs(a.doc, exist_ok=True)
        found = report.markdown_stack(os.path.join(a.doc, "sizing_cr.md"), rows, runs, command,
                                      build, now.strftime("%Y-%m-%d %H:%M"), STACK, V_M,
                                      STACK_DESIGN)
        report.contour_png_stack(os.path.join(a.doc, "sizing_cr_contour.png"), rows, STACK,
                                 STACK_DESIGN, f"{command}, {build}")
    except (kit.KitError, spice.SpiceError, ValueError) as e:
        print(f"sizing: FAILED: {e}", file=sys.stderr)
        return 1
    print(f"sizing: {len(rows)} points in {time.time() - t0:.0f} s; run folder {build}")
    for label, r in found["rows"]:
        print(f"sizing: {label}: {r['nf']} x {r['wf']:g} um, J {r['j']:.3g} uA/um, "
              f"M {r['m']:.4f}, NFmin {r['nfmin_db']:.3f} dB, G {r['g_db']:.2f} dB, "
              f"Cgs {r['cgs'] * 1e15:.1f} fF")
    print_stage1(found["stage1"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
