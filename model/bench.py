"""The model bench: the real-number model's parameters from block runs at one corner, then the model
in Icarus Verilog and Verilator against the extracted transistors.

signoff runs this as the command bench `model` (signoff/nestmatch_lna.toml), once a corner, from
the project's root, with SIGNOFF_HEADER (the kit's models, temperature and vdd at the corner),
SIGNOFF_NETLIST (the extracted core, lna_core), SIGNOFF_DIR (this run's folder) and
SIGNOFF_CORNER set. Every deck it runs is `.include $SIGNOFF_HEADER` and `.include
$SIGNOFF_NETLIST` ahead of the deck's own lines, the deck's `.include cells/lna_core.spice` dropped
(the extracted core stands in for it) and its other `.include`s made absolute. Nothing is cached:
every run simulates afresh in its own folder.

1. Gain, from the blocks (model/decks/): three two-port runs at 2.44 GHz on the amplifier with RG2
   cut from d1 (lna_cut, written here from cells/lna.spice):
     A  stage 1 with its input network: rfin (50 ohm source port) to d1;
     B  stage 2 with the interstage: x (RG2's end towards d1) to d2;
     C  the output section: d2 to rfout (rfout's port is the 50 ohm load).
   With each two-port's admittance matrix Y = (I - S)(I + S)^-1 / Z0, the chain is solved as a
   circuit: B with d2 open (its port-2 reference removed) loads A's port 2 with
   Y_inB = YB11 - YB12*YB21/YB22 and passes V(d2)/V(x) = -YB21/YB22; C passes
   V(rfout)/V(d2) = SC21/(1 + SC11); A is solved with a source E behind 50 ohm on port 1 and
   Y_inB on port 2. S21 = 2*V(rfout)/E. The whole-chain S21 is not used for it.
2. Noise, compression and settling from the benches' own decks at this corner: noise.sp (nf_db),
   p1db.sp (its per-level gain: the AM-AM table, in-range levels only; ip1db_dbm) and settle.sp
   (t1_us, t2_us, t95_us, and from its curve settle.txt each stage's dead time td_k: the
   first-order rise n = 1 - exp(-(t - td)/tau) through the curve's first 10% point t10 and its
   95% time t_k gives tau = (t_k - t10)/(ln 20 - ln(10/9)) and td = t10 - tau*ln(10/9)). sp.sp gives the extracted transistors' whole-chain s21_db, which only
   the comparison reads.
3. The parameter file (params.txt in the run folder), then model/run.py: the model's testbenches in
   both simulators (gain, NF from output SNR, input P1dB, enable time).

Prints, as "name = number": the blocks' figures, the composed gain, and for each simulator
s21_err_<sim>_db = |model gain - the sp bench's s21_db|; s21_err_db is the larger of the two (the
specification's model row). Also the model tests' worst-of-both errors: nf_err_db (against the
model's nf_db), p1db_err_db (against the p1db bench's ip1db_dbm) and t95_err_pct (against the
settle bench's t95_us). A run that fails, a figure that is missing, a compile or simulation that
fails stops the bench with a message naming the run and a non-zero exit.
"""

import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
Z0 = 50.0
F0 = 2.44e9
CORE_INCLUDE = "cells/lna_core.spice"
LNA_CELL = ROOT / "cells" / "lna.spice"
BLOCKS = ("block1_stage1", "block2_stage2", "block3_output")
BENCH_DECKS = ("sp", "noise", "settle", "p1db")
SIMS = ("icarus", "verilator")
# The lines of signoff's ngspice start-up file (one thread a run; its numeric settings), written
# into each run folder here because these runs are started by this script, not by signoff.
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    """A run or a file that the bench cannot use; the message names it."""


def required_env(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set: the model bench runs under signoff "
                         "(signoff sim signoff/nestmatch_lna.toml model --corner tt)")
    return value


def lna_cut(text, source=LNA_CELL):
    """The amplifier (subcircuit lna of cells/lna.spice) with RG2 cut from d1: RG2 starts at a new
    node x, and d1, x and d2 become ports (lna_cut rfin rfout iref en vdd vss d1 x d2)."""
    m = re.search(r"^\.subckt\s+lna\s+(.*?)$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"{source}: no '.subckt lna ... .ends' block")
    ports = m.group(1).split()
    if ports != ["rfin", "rfout", "iref", "en", "vdd", "vss"]:
        raise BenchError(f"{source}: lna's ports are {ports}, not rfin rfout iref en vdd vss")
    body = []
    rg2 = 0
    nodes = set()
    for line in m.group(2).strip("\n").splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            body.append(line)
            continue
        if words[0].upper() == "RG2":
            if len(words) != 4 or "d1" not in words[1:3] or "i2" not in words[1:3]:
                raise BenchError(f"{source}: RG2 is not a resistor between d1 and i2: {line!r}")
            words[1:3] = ["x" if w == "d1" else w for w in words[1:3]]
            line = " ".join(words)
            rg2 += 1
        nodes.update(words[1:-1])
        body.append(line)
    if rg2 != 1:
        raise BenchError(f"{source}: found {rg2} RG2 lines in lna, expected one")
    for node in ("d1", "d2"):
        if node not in nodes:
            raise BenchError(f"{source}: lna has no node {node}")
    return ("* lna_cut: written by model/bench.py from cells/lna.spice (RG2 cut from d1)\n"
            ".subckt lna_cut rfin rfout iref en vdd vss d1 x d2\n"
            + "\n".join(body) + "\n.ends lna_cut\n")


def assemble(deck, header, netlist):
    """A deck's text for a run of this bench: its title, the sign-off header and the extracted core,
    then its own lines with the core's include dropped and the others made absolute."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as err:
        raise BenchError(f"{deck}: cannot read the deck ({err.strerror})") from err
    if not lines:
        raise BenchError(f"{deck}: empty deck")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    core = 0
    for line in lines[1:]:
        m = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if not m:
            out.append(line)
            continue
        path = m.group(1).strip("'\"")
        if path == CORE_INCLUDE:
            core += 1
            continue
        if path.startswith("cells/"):
            path = str(ROOT / path)
        out.append(f".include {path}")
    if core != 1:
        raise BenchError(f"{deck}: expected one '.include {CORE_INCLUDE}', found {core}")
    return "\n".join(out) + "\n"


def run_deck(name, text, folder, extra=None):
    """Runs one deck with ngspice in its own folder; returns its log. An ngspice error, a non-zero
    exit or a missing log stops the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for fname, content in (extra or {}).items():
        (folder / fname).write_text(content)
    (folder / "run.sp").write_text(text)
    log = folder / "run.log"
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=fh,
                              stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise BenchError(f"run {name} ({folder}/run.log): ngspice exited {proc.returncode}")
    bad = [l for l in body.splitlines()
           if re.match(r"\s*(error|fatal)\b", l, re.I) or "simulation(s) aborted" in l]
    if bad:
        raise BenchError(f"run {name} ({folder}/run.log): ngspice reported: {bad[0].strip()}")
    return body


def figures(log):
    """The "name = number" lines of a bench's log."""
    out = {}
    for line in log.splitlines():
        m = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUM})\s*$", line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def need(figs, name, run):
    if name not in figs or not math.isfinite(figs[name]):
        raise BenchError(f"run {run}: no line '{name} = number' was printed")
    return figs[name]


def sparams(log, run):
    """The 2x2 S-matrix that a block deck prints (s_i_j = re,im)."""
    s = np.full((2, 2), np.nan, dtype=complex)
    for line in log.splitlines():
        m = re.match(rf"^\s*s_(\d)_(\d)\s*=\s*({NUM})\s*,\s*({NUM})\s*$", line, re.I)
        if m:
            s[int(m.group(1)) - 1, int(m.group(2)) - 1] = complex(float(m.group(3)),
                                                                  float(m.group(4)))
    if np.isnan(s).any():
        raise BenchError(f"run {run}: the four S-parameters at 2.44 GHz were not all printed")
    return s


def s_to_y(s, z0=Z0):
    eye = np.eye(2)
    return (eye - s) @ np.linalg.inv(eye + s) / z0


def compose(sa, sb, sc, z0=Z0):
    """S21 of the chain A, B, C from the three blocks' two-ports (see the module's text); also
    returns the parts: V(d1)/(E/2), V(d2)/V(d1) and V(rfout)/V(d2)."""
    ya, yb = s_to_y(sa, z0), s_to_y(sb, z0)
    if abs(yb[1, 1]) == 0 or abs(1 + sc[0, 0]) == 0:
        raise BenchError("the blocks' two-ports are singular at 2.44 GHz")
    y_in_b = yb[0, 0] - yb[0, 1] * yb[1, 0] / yb[1, 1]
    t_b = -yb[1, 0] / yb[1, 1]
    h_c = sc[1, 0] / (1 + sc[0, 0])
    e = 1.0
    m = ya + np.diag([1 / z0, y_in_b])
    v = np.linalg.solve(m, np.array([e / z0, 0.0], dtype=complex))
    v_d1 = v[1]
    s21 = 2 * v_d1 * t_b * h_c / e
    return s21, {"a": 2 * v_d1 / e, "b": t_b, "c": h_c}


def p1db_levels(log, run):
    """The p1db deck's per-level lines: (pin_dbm, gain_db, in_range), in sweep order."""
    pat = re.compile(rf"^level (\d+): pin_dbm ({NUM}) gain_db ({NUM}) .*in range ({NUM})\s*$")
    levels = []
    for line in log.splitlines():
        m = pat.match(line.strip())
        if m:
            levels.append((float(m.group(2)), float(m.group(3)), float(m.group(4)) == 1))
        elif line.strip().startswith("level "):
            raise BenchError(f"run {run}: a level line did not parse: {line.strip()!r}")
    if len(levels) < 2:
        raise BenchError(f"run {run}: fewer than two levels were printed")
    return levels


def amam_rows(levels, run):
    """The AM-AM table: the levels in rising order up to (not including) the first one outside the
    devices' range (DR-12: a gain read there is not the transistors' figure)."""
    rows = []
    for pin, gain, ok in levels:
        if not ok:
            break
        if rows and pin <= rows[-1][0]:
            raise BenchError(f"run {run}: the levels are not in rising order at {pin} dBm")
        rows.append((pin, gain))
    if len(rows) < 2:
        raise BenchError(f"run {run}: fewer than two levels inside the devices' range")
    return rows


def dead_times(table, i_final, t95, run):
    """Each stage's dead time (us) from the settle deck's curve (settle.txt: time, t_en, i_ld1,
    i_ld2) and its final currents (uA) and 95% times (us); see the module's text."""
    try:
        lines = Path(table).read_text().splitlines()
    except OSError as err:
        raise BenchError(f"run {run}: cannot read {table} ({err.strerror})") from err
    if not lines or lines[0].split() != ["time", "t_en", "i_ld1", "i_ld2"]:
        raise BenchError(f"run {run}: {table} does not start with 'time t_en i_ld1 i_ld2'")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 4 or not all(re.fullmatch(NUM, w) for w in words):
            raise BenchError(f"run {run}: {table} line {n} did not parse: {line.strip()!r}")
        rows.append([float(w) for w in words])
    data = np.array(rows)
    out = []
    for k in range(2):
        t_en = data[:, 1] * 1e6
        rel = data[:, 2 + k] * 1e6 / i_final[k]
        above = np.nonzero((t_en > 0) & (rel >= 0.1))[0]
        if above.size == 0:
            raise BenchError(f"run {run}: stage {k + 1}'s current never reaches 10% in {table}")
        t10 = t_en[above[0]]
        if not 0 < t10 < t95[k]:
            raise BenchError(f"run {run}: stage {k + 1}'s 10% time {t10:.4g} us is not "
                             f"between the edge and its 95% time {t95[k]:.4g} us")
        tau = (t95[k] - t10) / (math.log(20) - math.log(10 / 9))
        out.append(max(0.0, t10 - tau * math.log(10 / 9)))
    return out


def write_params(path, corner, folder, s21, nf_db, t1, t2, td, rows, ref):
    lines = [
        f"# nestmatch_lna model parameters at corner {corner}, on the extracted core. Written by",
        f"# model/bench.py from the runs in {folder}: the gain composed from the block runs",
        "# (block1_stage1, block2_stage2, block3_output), NF from noise.sp, the AM-AM rows from",
        "# p1db.sp's levels inside the devices' range, t1/t2 from settle.sp. ref_ keys are the",
        "# benches' figures that the model's tests compare with; the model ignores them.",
        f"corner {corner}",
        f"s21_db {20 * math.log10(abs(s21)):.6f}",
        f"s21_deg {math.degrees(np.angle(s21)):.6f}",
        f"nf_db {nf_db:.6f}",
        f"t1_us {t1:.6f}",
        f"t2_us {t2:.6f}",
        f"td1_us {td[0]:.6f}",
        f"td2_us {td[1]:.6f}",
    ]
    lines += [f"amam {pin:.3f} {gain:.6f}" for pin, gain in rows]
    lines += [f"ref_{k} {v:.6f}" for k, v in ref.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(params, folder):
    """model/run.py in both simulators; returns its figures. A compile or simulation failure stops
    the bench."""
    cmd = [sys.executable, "-m", "model.run", str(params), "--out", str(folder),
           "--sim", *SIMS]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (Path(folder).parent / "model_run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = (proc.stderr.strip().splitlines() or ["(no message)"])[-1]
        raise BenchError(f"the model's run (model/run.py, log {folder}/../model_run.log) "
                         f"exited {proc.returncode}: {tail}")
    return figures(proc.stdout)


def main():
    header = required_env("SIGNOFF_HEADER")
    netlist = required_env("SIGNOFF_NETLIST")
    run_dir = Path(required_env("SIGNOFF_DIR"))
    corner = required_env("SIGNOFF_CORNER")
    for f in (header, netlist):
        if not Path(f).is_file():
            raise BenchError(f"{f}: missing (from signoff)")

    cut = lna_cut(LNA_CELL.read_text())
    results, errors = {}, []

    def job(name, deck, extra=None):
        try:
            results[name] = run_deck(name, assemble(deck, header, netlist), run_dir / name, extra)
        except BenchError as err:
            errors.append(str(err))

    # p1db is the long run: it goes on a thread of its own (its own ngspice process, one thread)
    # while the others run one after another.
    long_run = threading.Thread(target=job, args=("p1db", ROOT / "benches" / "p1db.sp"))
    long_run.start()
    for name in BLOCKS:
        job(name, ROOT / "model" / "decks" / f"{name}.sp", {"lna_cut.spice": cut})
    for name in ("noise", "settle", "sp"):
        job(name, ROOT / "benches" / f"{name}.sp")
    long_run.join()
    if errors:
        raise BenchError("; ".join(errors))

    sa, sb, sc = (sparams(results[b], b) for b in BLOCKS)
    s21, parts = compose(sa, sb, sc)
    nf_db = need(figures(results["noise"]), "nf_db", "noise")
    settle = figures(results["settle"])
    t1, t2, t95 = (need(settle, k, "settle") for k in ("t1_us", "t2_us", "t95_us"))
    i_final = [need(settle, k, "settle") for k in ("i1_final_ua", "i2_final_ua")]
    td = dead_times(run_dir / "settle" / "settle.txt", i_final, (t1, t2), "settle")
    p1 = figures(results["p1db"])
    ip1db = need(p1, "ip1db_dbm", "p1db")
    rows = amam_rows(p1db_levels(results["p1db"], "p1db"), "p1db")
    s21_sp = need(figures(results["sp"]), "s21_db", "sp")

    params = run_dir / "params.txt"
    write_params(params, corner, run_dir, s21, nf_db, t1, t2, td, rows,
                 {"s21_db": s21_sp, "ip1db_dbm": ip1db, "t95_us": t95})
    model = run_model(params, run_dir / "model_sim")

    s21_db = 20 * math.log10(abs(s21))
    out = {
        "blk_a_gain_db": 20 * math.log10(abs(parts["a"])),
        "blk_b_gain_db": 20 * math.log10(abs(parts["b"])),
        "blk_c_gain_db": 20 * math.log10(abs(parts["c"])),
        "model_s21_db": s21_db,
        "model_s21_deg": math.degrees(np.angle(s21)),
        "sp_s21_db": s21_sp,
        "compose_err_db": abs(s21_db - s21_sp),
        "amam_rows": len(rows),
    }
    worst = {"s21_err_db": 0.0, "nf_err_db": 0.0, "p1db_err_db": 0.0, "t95_err_pct": 0.0}
    for sim in SIMS:
        gain = need(model, f"gain_db_{sim}", f"model_sim ({sim})")
        out[f"s21_err_{sim}_db"] = abs(gain - s21_sp)
        worst["s21_err_db"] = max(worst["s21_err_db"], out[f"s21_err_{sim}_db"])
        for key in ("nf_err_db", "p1db_err_db", "t95_err_pct"):
            val = need(model, f"{key}_{sim}", f"model_sim ({sim})")
            out[f"{key}_{sim}"] = val
            worst[key] = max(worst[key], val)
        for key in ("nf_db", "p1db_dbm", "t95_us"):
            out[f"model_{key}_{sim}"] = need(model, f"{key}_{sim}", f"model_sim ({sim})")
    out.update(worst)
    out.update({"nf_db": nf_db, "ip1db_dbm": ip1db, "t95_us": t95, "td1_us": td[0],
                "td2_us": td[1]})
    for key, val in out.items():
        print(f"{key} = {val:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print(f"model bench: {err}", file=sys.stderr)
        print("model bench: stopped, no figures", flush=True)
        sys.exit(1)
