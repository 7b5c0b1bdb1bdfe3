import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing.kit import COMPAT_LINE, SPICEINIT  # noqa: E402

Z0 = 50.0
P_REF_DBM = -50.0
CORE_INCLUDE = "cells/lna_core.spice"
LNA_CELL = ROOT / "cells" / "lna.spice"
BLOCKS = ("block1_stage1", "block2_stage2", "block3_output")
SIMS = ("icarus", "verilator")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LEVEL = re.compile(rf"^level (\d+): pin_dbm ({NUM}) gain_db ({NUM});.*in range ({NUM})\s*$")


class BenchError(Exception):
    pass


def required_env(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set: the model benches run under signoff "
                         "(signoff sim signoff/nestmatch_lna.toml model --corner tt)")
    return value


def lna_cut(text, source=LNA_CELL):
    """lna with RG2 moved from d1 to a new node x; d1, x and d2 become ports."""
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
    """The deck behind signoff's header and the extracted core, its own core include dropped."""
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
    if not any(l.strip() == COMPAT_LINE for l in body.splitlines()):
        raise BenchError(f"run {name} ({folder}/run.log): the log does not show the kit's "
                         f"compatibility mode ({COMPAT_LINE})")
    return body


def run_all(header, netlist, folder, decks, long=None):
    """Runs (name, deck, extra) one after another, the long one on a thread beside them."""
    results, errors = {}, []

    def job(name, deck, extra=None):
        try:
            results[name] = run_deck(name, assemble(deck, header, netlist), folder / name, extra)
        except BenchError as err:
            errors.append(str(err))

    side = threading.Thread(target=job, args=long) if long else None
    if side:
        side.start()
    for args in decks:
        job(*args)
    if side:
        side.join()
    if errors:
        raise BenchError("; ".join(errors))
    return results


def figures(log):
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
    """S21 = 2*V(rfout)/E of the chain, with its parts V(d1)/(E/2), V(d2)/V(d1), V(rfout)/V(d2).

    Block B is measured with the output section on d2, so its port 2 is opened here
    (Y_in = Y11 - Y12*Y21/Y22, V(d2)/V(x) = -Y21/Y22). Block C is taken as a voltage
    transfer, S21/(1 + S11), which holds whatever else loads d2.
    """
    ya, yb = s_to_y(sa, z0), s_to_y(sb, z0)
    if abs(yb[1, 1]) == 0 or abs(1 + sc[0, 0]) == 0:
        raise BenchError("the blocks' two-ports are singular at 2.44 GHz")
    y_in_b = yb[0, 0] - yb[0, 1] * yb[1, 0] / yb[1, 1]
    t_b = -yb[1, 0] / yb[1, 1]
    h_c = sc[1, 0] / (1 + sc[0, 0])
    m = ya + np.diag([1 / z0, y_in_b])
    v_d1 = np.linalg.solve(m, np.array([1 / z0, 0.0], dtype=complex))[1]
    s21 = 2 * v_d1 * t_b * h_c
    return s21, {"a": 2 * v_d1, "b": t_b, "c": h_c}


def levels(log, run):
    """(pin_dbm, gain_db, in_range) of each level line, in run order."""
    out = []
    for line in log.splitlines():
        text = line.strip()
        m = LEVEL.match(text)
        if m:
            out.append((float(m.group(2)), float(m.group(3)), float(m.group(4)) == 1))
        elif text.startswith("level "):
            raise BenchError(f"run {run}: a level line did not parse: {text!r}")
    if len(out) < 2:
        raise BenchError(f"run {run}: fewer than two levels were printed")
    for pin, gain, _ in out:
        if gain < -900:
            raise BenchError(f"run {run}: no gain at {pin:g} dBm, its transient failed")
    return out


def amam_rows(levels_run, run):
    """The levels in rising order, up to the first one outside the devices' range (DR-12)."""
    rows = []
    for pin, gain, ok in levels_run:
        if not ok:
            break
        if rows and pin <= rows[-1][0]:
            raise BenchError(f"run {run}: the levels are not in rising order at {pin} dBm")
        rows.append((pin, gain))
    if len(rows) < 2:
        raise BenchError(f"run {run}: fewer than two levels inside the devices' range")
    return rows


def crossing(levels_run, run):
    """First level whose gain leaves the reference's +/- 1 dB, interpolated in dB with the level
    below it; (pin_dbm, kind) with kind 1 for compression and -1 for expansion."""
    if levels_run[0][0] != P_REF_DBM:
        raise BenchError(f"run {run}: the first level is {levels_run[0][0]:g} dBm, "
                         f"not the {P_REF_DBM:g} dBm reference")
    g0 = levels_run[0][1]
    for k in range(1, len(levels_run)):
        (pa, ga, _), (pb, gb, _) = levels_run[k - 1], levels_run[k]
        if pb <= pa:
            raise BenchError(f"run {run}: the levels are not in rising order at {pb:g} dBm")
        if abs(gb - g0) < 1:
            continue
        kind = 1 if gb < g0 else -1
        bad = [p for p, _, ok in levels_run[:k + 1] if not ok]
        if bad:
            raise BenchError(f"run {run}: {bad[0]:g} dBm is out of the devices' range, at or "
                             f"below the crossing between {pa:g} and {pb:g} dBm")
        target = g0 - kind
        return pa + (target - ga) / (gb - ga) * (pb - pa), kind
    raise BenchError(f"run {run}: the gain stays within 1 dB of its {P_REF_DBM:g} dBm value up "
                     f"to {levels_run[-1][0]:g} dBm")


def dead_times(table, i_final, t95, run):
    """Each stage's dead time (us) of the first-order rise through the curve's 10% point and
    its 95% time, from settle.txt (time, t_en, i_ld1, i_ld2)."""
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


def worst(model, key, pick, run="model_sim"):
    """The worse of the two simulators' figure key: pick is max or min."""
    return pick(need(model, f"{key}_{sim}", f"{run} ({sim})") for sim in SIMS)


def write_params(path, corner, note, s21, keys, rows):
    lines = [f"# {note}", f"corner {corner}",
             f"s21_db {20 * math.log10(abs(s21)):.6f}",
             f"s21_deg {math.degrees(np.angle(s21)):.6f}"]
    lines += [f"{k} {v:.6f}" for k, v in keys.items()]
    lines += [f"amam {pin:.3f} {gain:.6f}" for pin, gain in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(params, folder, tests):
    cmd = [sys.executable, "-m", "model.run", str(params), "--out", str(folder),
           "--sim", *SIMS, "--tests", *tests]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    log = Path(folder).parent / "model_run.log"
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = (proc.stderr.strip().splitlines() or ["(no message)"])[-1]
        raise BenchError(f"the model's run (model/run.py, log {log}) exited "
                         f"{proc.returncode}: {tail}")
    return figures(proc.stdout)


def block_decks(cut):
    return [(b, ROOT / "model" / "decks" / f"{b}.sp", {"lna_cut.spice": cut}) for b in BLOCKS]


def composed(results):
    return compose(*(sparams(results[b], b) for b in BLOCKS))


def bench_gain(header, netlist, run_dir, corner):
    cut = lna_cut(LNA_CELL.read_text())
    results = run_all(header, netlist, run_dir, block_decks(cut),
                      long=("sp", ROOT / "benches" / "sp.sp"))
    s21, parts = composed(results)
    s21_sp = need(figures(results["sp"]), "s21_db", "sp")

    # the gain test drives -50 dBm with en high from the start, so noise, am-am and the
    # enable rise are set neutral here; model_ext writes the full set
    params = run_dir / "params.txt"
    write_params(params, corner, f"gain test at {corner}: s21 composed from the block runs in "
                 f"{run_dir}; noiseless, flat am-am, enable rise unused",
                 s21, {"nf_db": 0.0, "t1_us": 1e-3, "t2_us": 1e-3, "td1_us": 0.0,
                       "td2_us": 0.0, "ref_s21_db": s21_sp},
                 [(P_REF_DBM, 20 * math.log10(abs(s21))), (0.0, 20 * math.log10(abs(s21)))])
    model = run_model(params, run_dir / "model_sim", ("gain",))

    s21_db = 20 * math.log10(abs(s21))
    out = {
        "blk_a_gain_db": 20 * math.log10(abs(parts["a"])),
        "blk_b_gain_db": 20 * math.log10(abs(parts["b"])),
        "blk_c_gain_db": 20 * math.log10(abs(parts["c"])),
        "model_s21_db": s21_db,
        "model_s21_deg": math.degrees(np.angle(s21)),
        "sp_s21_db": s21_sp,
        "compose_err_db": abs(s21_db - s21_sp),
    }
    for sim in SIMS:
        gain = need(model, f"gain_db_{sim}", f"model_sim ({sim})")
        out[f"gain_db_{sim}"] = gain
        out[f"s21_err_{sim}_db"] = abs(gain - s21_sp)
    out["gain_db"] = worst(model, "gain_db", min)
    out["s21_err_db"] = max(out[f"s21_err_{sim}_db"] for sim in SIMS)
    return out


def bench_ext(header, netlist, run_dir, corner):
    cut = lna_cut(LNA_CELL.read_text())
    decks = block_decks(cut) + [(n, ROOT / "benches" / f"{n}.sp") for n in ("noise", "settle")]
    results = run_all(header, netlist, run_dir, decks,
                      long=("amam", ROOT / "model" / "decks" / "amam.sp"))
    s21, _ = composed(results)
    nf_db = need(figures(results["noise"]), "nf_db", "noise")
    settle = figures(results["settle"])
    t1, t2, t95 = (need(settle, k, "settle") for k in ("t1_us", "t2_us", "t95_us"))
    i_final = [need(settle, k, "settle") for k in ("i1_final_ua", "i2_final_ua")]
    td = dead_times(run_dir / "settle" / "settle.txt", i_final, (t1, t2), "settle")
    amam = levels(results["amam"], "amam")
    ip1db, kind = crossing(amam, "amam")
    rows = amam_rows(amam, "amam")

    params = run_dir / "params.txt"
    write_params(params, corner, f"model at {corner}: s21 composed from the block runs, nf, "
                 f"settling and am-am from the runs in {run_dir}",
                 s21, {"nf_db": nf_db, "t1_us": t1, "t2_us": t2, "td1_us": td[0],
                       "td2_us": td[1], "ref_ip1db_dbm": ip1db, "ref_t95_us": t95},
                 rows)
    model = run_model(params, run_dir / "model_sim", ("nf", "p1db", "enable"))

    out = {"model_s21_db": 20 * math.log10(abs(s21)), "nf_db": nf_db,
           "amam_ip1db_dbm": ip1db, "amam_kind": kind, "amam_rows": len(rows),
           "t95_us": t95, "td1_us": td[0], "td2_us": td[1]}
    for sim in SIMS:
        for key in ("nf_db", "p1db_dbm", "t95_us"):
            out[f"model_{key}_{sim}"] = need(model, f"{key}_{sim}", f"model_sim ({sim})")
    for key in ("nf_err_db", "p1db_err_db", "t95_err_pct"):
        for sim in SIMS:
            out[f"{key}_{sim}"] = need(model, f"{key}_{sim}", f"model_sim ({sim})")
        out[key] = worst(model, key, max)
    return out


BENCHES = {"model": bench_gain, "model_ext": bench_ext}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise BenchError(f"usage: python3 model/bench.py {{{'|'.join(BENCHES)}}}")
    header = required_env("SIGNOFF_HEADER")
    netlist = required_env("SIGNOFF_NETLIST")
    run_dir = Path(required_env("SIGNOFF_DIR"))
    corner = required_env("SIGNOFF_CORNER")
    for f in (header, netlist):
        if not Path(f).is_file():
            raise BenchError(f"{f}: missing (from signoff)")
    out = BENCHES[argv[0]](header, netlist, run_dir, corner)
    for key, val in out.items():
        print(f"{key} = {val:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as err:
        print(f"model bench: {err}", file=sys.stderr)
        print("model bench: stopped, no figures", flush=True)
        sys.exit(1)
