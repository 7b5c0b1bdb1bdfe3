import argparse
import os
import re
import shutil
import subprocess
import sys

MODEL_DIR = os.path.dirname(os.path.abspath(__file__))
SIMS = ("icarus", "verilator")
TESTS = ("gain", "nf", "p1db", "enable")
FIGURES = {
    "gain": ("gain_db", "gain_deg"),
    "nf": ("nf_db",),
    "p1db": ("p1db_dbm", "p1db_kind"),
    "enable": ("t95_us", "gain_t95_us", "off_out_v", "off_i_rel"),
}
COMPILE_TIMEOUT_S = 1800
RUN_TIMEOUT_S = 1800
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class ModelError(Exception):
    """summary is one line naming the parameter file, testbench and simulator; detail holds the
    tool's last lines."""

    def __init__(self, summary, detail=""):
        super().__init__(summary + ("\n" + detail if detail else ""))
        self.summary = summary
        self.detail = detail


def _log(msg):
    print(msg, file=sys.stderr, flush=True)


def _tail(text, lines=12):
    return "\n".join(text.strip().splitlines()[-lines:])


def _first_complaint(text):
    """The tool's first line that reads as a fatal or an error, for a one-line summary."""
    for line in text.splitlines():
        if re.search(r"fatal|error", line, re.IGNORECASE):
            return line.strip()
    return "(no message)"


def _call(argv, cwd, timeout, what):
    try:
        return subprocess.run(argv, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as exc:
        raise ModelError(f"{what}: cannot start {argv[0]} ({exc})") from exc
    except subprocess.TimeoutExpired as exc:
        raise ModelError(f"{what}: no end after {timeout} s") from exc


def build(out, sims=SIMS, tests=TESTS):
    """Compiles tb_<test> for each simulator under out/build/; returns {(test, sim): argv}."""
    sources = [os.path.join(MODEL_DIR, "lna.sv")]
    cmds = {}
    for sim in sims:
        if sim not in SIMS:
            raise ModelError(f"unknown simulator {sim} (known: {' '.join(SIMS)})")
        for test in tests:
            if test not in TESTS:
                raise ModelError(f"unknown testbench {test} (known: {' '.join(TESTS)})")
            top = f"tb_{test}"
            tb = os.path.join(MODEL_DIR, f"{top}.sv")
            bdir = os.path.abspath(os.path.join(out, "build", sim, top))
            os.makedirs(bdir, exist_ok=True)
            what = f"compiling {tb} for {sim}"
            _log(what)
            if sim == "icarus":
                exe = os.path.join(bdir, f"{top}.vvp")
                argv = ["iverilog", "-g2012", "-I", MODEL_DIR, "-s", top, "-o", exe] + sources + [tb]
                run_argv = ["vvp", "-n", exe]
            else:
                exe = os.path.join(bdir, top)
                argv = ["verilator", "--binary", "--timing", "-j", "1", "-I" + MODEL_DIR,
                        "--top-module", top, "-Mdir", bdir, "-o", top] + sources + [tb]
                run_argv = [exe]
            proc = _call(argv, bdir, COMPILE_TIMEOUT_S, what)
            with open(os.path.join(bdir, "compile.log"), "w") as f:
                f.write(proc.stdout + proc.stderr)
            if proc.returncode != 0 or not os.path.isfile(exe):
                text = proc.stdout + proc.stderr
                raise ModelError(f"{what}: failed (exit {proc.returncode}): "
                                 f"{_first_complaint(text)}", _tail(text))
            cmds[(test, sim)] = run_argv
    return cmds


def parse_figures(text, expected, what):
    """The "name = number" lines of text; every expected name once, nothing else."""
    figures = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        m = FIGURE_LINE.match(line)
        if not m or not NUMBER.match(m.group(2)):
            raise ModelError(f"{what}: unparsed figure line: {line.strip()!r}")
        name, value = m.group(1), float(m.group(2))
        if name in figures:
            raise ModelError(f"{what}: figure {name} printed twice")
        if name not in expected:
            raise ModelError(f"{what}: unexpected figure {name}")
        figures[name] = value
    missing = [n for n in expected if n not in figures]
    if missing:
        raise ModelError(f"{what}: missing figure line(s): {', '.join(missing)}")
    return figures


def simulate(cmds, params, out, sims=SIMS, tests=TESTS):
    """Runs the compiled testbenches on params; returns {(test, sim): {figure: value}}."""
    if not os.path.isfile(params):
        raise ModelError(f"parameter file {params}: not found")
    results = {}
    for sim in sims:
        for test in tests:
            what = f"{params}: tb_{test} in {sim}"
            if (test, sim) not in cmds:
                raise ModelError(f"{what}: not compiled")
            rdir = os.path.join(out, f"{test}_{sim}")
            os.makedirs(rdir, exist_ok=True)
            shutil.copyfile(params, os.path.join(rdir, "lna.params"))
            _log(f"running tb_{test} in {sim} on {params}")
            proc = _call(cmds[(test, sim)], rdir, RUN_TIMEOUT_S, what)
            with open(os.path.join(rdir, "sim.log"), "w") as f:
                f.write(proc.stdout + proc.stderr)
            if proc.returncode != 0:
                text = proc.stdout + proc.stderr
                raise ModelError(f"{what}: simulation failed (exit {proc.returncode}): "
                                 f"{_first_complaint(text)}", _tail(text))
            results[(test, sim)] = parse_figures(proc.stdout, FIGURES[test], what)
    return results


def read_params(params):
    """The numbers of each key in the parameter file (after the model has read it)."""
    keys = {}
    try:
        with open(params) as f:
            lines = f.readlines()
    except OSError as exc:
        raise ModelError(f"parameter file {params}: cannot read ({exc})") from exc
    for n, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields or fields[0] in ("corner", "amam"):
            continue
        try:
            keys[fields[0]] = [float(v) for v in fields[1:]]
        except ValueError as exc:
            raise ModelError(f"parameter file {params} line {n}: not a number ({exc})") from exc
    return keys


def _ref(keys, key, params):
    if key not in keys or len(keys[key]) != 1:
        raise ModelError(f"parameter file {params}: key {key} missing or not one number")
    return keys[key][0]


def figures(results, params, sims=SIMS, tests=TESTS):
    """The driver's figures (name_sim: value) from the testbenches' results."""
    keys = read_params(params)
    fig = {}
    for s in sims:
        if "gain" in tests:
            r = results[("gain", s)]
            fig[f"gain_db_{s}"] = r["gain_db"]
            fig[f"gain_deg_{s}"] = r["gain_deg"]
            fig[f"gain_err_db_{s}"] = abs(r["gain_db"] - _ref(keys, "s21_db", params))
        if "nf" in tests:
            r = results[("nf", s)]
            fig[f"nf_db_{s}"] = r["nf_db"]
            fig[f"nf_err_db_{s}"] = abs(r["nf_db"] - _ref(keys, "nf_db", params))
        if "p1db" in tests:
            r = results[("p1db", s)]
            fig[f"p1db_dbm_{s}"] = r["p1db_dbm"]
            fig[f"p1db_kind_{s}"] = r["p1db_kind"]
            fig[f"p1db_err_db_{s}"] = abs(r["p1db_dbm"] - _ref(keys, "ref_ip1db_dbm", params))
        if "enable" in tests:
            r = results[("enable", s)]
            ref = _ref(keys, "ref_t95_us", params)
            fig[f"t95_us_{s}"] = r["t95_us"]
            fig[f"t95_err_pct_{s}"] = 100.0 * abs(r["t95_us"] - ref) / ref
            fig[f"gain_t95_us_{s}"] = r["gain_t95_us"]
            fig[f"off_out_v_{s}"] = r["off_out_v"]
            fig[f"off_i_rel_{s}"] = r["off_i_rel"]
    return fig


def run(params, out, sims=SIMS, tests=TESTS):
    """Compiles afresh into out, runs every testbench on params; returns the figures' dict."""
    if not os.path.isfile(params):
        raise ModelError(f"parameter file {params}: not found")
    os.makedirs(out, exist_ok=True)
    try:
        cmds = build(out, sims, tests)
    except ModelError as exc:
        raise ModelError(f"{params}: {exc.summary}", exc.detail) from exc
    results = simulate(cmds, params, out, sims, tests)
    return figures(results, params, sims, tests)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.run",
                                 description="the model's testbenches on one parameter file")
    ap.add_argument("params", help="parameter file (see model/lna.sv's header)")
    ap.add_argument("--out", required=True, help="folder for the builds and the runs")
    ap.add_argument("--sim", nargs="+", choices=SIMS, default=list(SIMS))
    ap.add_argument("--tests", nargs="+", choices=TESTS, default=list(TESTS))
    args = ap.parse_args(argv)
    try:
        fig = run(args.params, args.out, tuple(args.sim), tuple(args.tests))
    except ModelError as exc:
        if exc.detail:
            _log(exc.detail)
        _log(f"model/run.py: {exc.summary}")
        return 1
    for name, value in fig.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
