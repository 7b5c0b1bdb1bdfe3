"""Run ngspice in a run folder and read what the deck prints.

A deck prints its results as `print` lines (name = value) after an `echo "@@ TAG"` marker. A
failed run, a time-out, a missing marker or an unparsed value raises SpiceError naming the run.
"""
import os
import re
import subprocess

from . import kit

NGSPICE = os.environ.get("NGSPICE", "ngspice")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"^\s*(\S+)\s*=\s*({_NUM})(?:\s*,\s*({_NUM}))?\s*$")


class SpiceError(RuntimeError):
    """An ngspice run failed or printed something the script cannot read."""


def run_deck(folder, name, body, timeout=300, corner="tt", temp_c=kit.TEMP_C):
    """Write `name`.sp (kit header + body) and .spiceinit into `folder`, run ngspice in batch
    mode there, and return {tag: {name: value}} from the deck's marked print lines."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(kit.SPICEINIT)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as f:
        f.write(f"* {name}: written by sizing/ (nestmatch_lna sizing)\n")
        f.write(kit.header(corner, temp_c))
        f.write(body)
        if not body.rstrip().endswith(".end"):
            f.write("\n.end\n")
    log = os.path.join(folder, name + ".log")
    try:
        p = subprocess.run([NGSPICE, "-b", name + ".sp"], cwd=folder, capture_output=True,
                           text=True, timeout=timeout)
    except FileNotFoundError as e:
        raise SpiceError(f"run {deck}: ngspice not found ({NGSPICE})") from e
    except subprocess.TimeoutExpired as e:
        raise SpiceError(f"run {deck}: time-out after {timeout} s") from e
    out = p.stdout + "\n" + p.stderr
    with open(log, "w") as f:
        f.write(out)
    if p.returncode != 0:
        raise SpiceError(f"run {deck}: ngspice exit {p.returncode}; see {log}")
    for bad in ("Error:", "error:", "singular matrix", "Timestep too small", "no convergence"):
        if bad in out:
            line = next(l for l in out.splitlines() if bad in l)
            raise SpiceError(f"run {deck}: '{line.strip()}'; see {log}")
    return parse(out, deck)


def parse(text, where):
    """Collect `name = value` lines (real, or real,imag as complex) under each @@ marker."""
    res = {}
    cur = None
    for line in text.splitlines():
        if line.startswith("@@ "):
            cur = line[3:].strip()
            if cur in res:
                raise SpiceError(f"run {where}: marker '{cur}' printed twice")
            res[cur] = {}
            continue
        if cur is None:
            continue
        m = _LINE.match(line)
        if m:
            v = float(m.group(2)) if m.group(3) is None else complex(float(m.group(2)),
                                                                      float(m.group(3)))
            res[cur][m.group(1).lower()] = v
    return res


def need(res, tag, names, where):
    """Return the values `names` under `tag`, or raise SpiceError naming the run."""
    if tag not in res:
        raise SpiceError(f"run {where}: no output for '{tag}'")
    try:
        return [res[tag][n.lower()] for n in names]
    except KeyError as e:
        raise SpiceError(f"run {where}: '{tag}' lacks {e.args[0]} "
                         f"(has {sorted(res[tag])})") from None


def read_wrdata(path, ncols):
    """Read an ngspice wrdata file of `ncols` (x, y) column pairs: returns x and a list of y."""
    import numpy as np
    if not os.path.isfile(path):
        raise SpiceError(f"wrdata file missing: {path}")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise SpiceError(f"wrdata file garbled: {path}: {e}") from None
    if a.shape[1] != 2 * ncols:
        raise SpiceError(f"wrdata file {path}: {a.shape[1]} columns, expected {2 * ncols}")
    return a[:, 0], [a[:, 2 * i + 1] for i in range(ncols)]
