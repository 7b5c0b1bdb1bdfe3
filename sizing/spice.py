import os
import re
import subprocess

from . import kit

NGSPICE = os.environ.get("NGSPICE", "ngspice")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"^\s*(\S+)\s*=\s*({_NUM})(?:\s*,\s*({_NUM}))?\s*$")


class SpiceError(RuntimeError):
    pass


# a run without the kit's settings, or sharing its folder: no candidate's fault
class SettingsError(SpiceError):
    pass


def run_folder(parent, name):
    """Make parent/name with its .spiceinit, or check the one already there. Returns the folder."""
    folder = os.path.join(parent, name)
    init = os.path.join(folder, ".spiceinit")
    try:
        os.makedirs(folder)
    except FileExistsError:
        try:
            with open(init) as f:
                text = f.read()
        except OSError:
            text = None
        if text != kit.SPICEINIT:
            raise SettingsError(f"run {folder}: its .spiceinit is missing or differs from "
                             "sizing/kit.py's") from None
        return folder
    with open(init, "x") as f:
        f.write(kit.SPICEINIT)
    return folder


def run_deck(parent, name, body, timeout=300, corner="tt", temp_c=kit.TEMP_C):
    """Run `name` in its own folder parent/name (kit header + body) and return
    {tag: {name: value}} from the lines printed after each `echo "@@ TAG"`."""
    folder = run_folder(parent, name)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")

    # the lock keeps a second run out of a folder in use
    lock = os.path.join(folder, "run.lock")
    try:
        fd = os.open(lock, os.O_CREAT | os.O_EXCL | os.O_WRONLY)
    except FileExistsError:
        raise SettingsError(f"run {deck}: run folder in use by another run ({lock})") from None
    os.close(fd)
    try:
        with open(deck, "w") as f:
            f.write(f"* {name}, written by sizing/spice.py\n")
            f.write(kit.header(corner, temp_c))
            f.write(body)
            if not body.rstrip().endswith(".end"):
                f.write("\n.end\n")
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
    finally:
        os.remove(lock)

    if p.returncode != 0:
        raise SpiceError(f"run {deck}: ngspice exit {p.returncode}; see {log}")
    if not any(line.strip() == kit.COMPAT_LINE for line in out.splitlines()):
        raise SettingsError(f"run {deck}: the log lacks the kit's compatibility mode "
                         f"('{kit.COMPAT_LINE}'); see {log}")
    for bad in ("Error:", "error:", "singular matrix", "Timestep too small", "no convergence"):
        if bad in out:
            line = next(l for l in out.splitlines() if bad in l)
            raise SpiceError(f"run {deck}: '{line.strip()}'; see {log}")
    return parse(out, deck)


def parse(text, where):
    """`name = value` lines (real, or real,imag as complex) under each @@ marker."""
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
    """The values `names` under `tag`, or SpiceError naming the run."""
    if tag not in res:
        raise SpiceError(f"run {where}: no output for '{tag}'")
    try:
        return [res[tag][n.lower()] for n in names]
    except KeyError as e:
        raise SpiceError(f"run {where}: '{tag}' lacks {e.args[0]} "
                         f"(has {sorted(res[tag])})") from None


def read_wrdata(path, ncols):
    """x and a list of y from an ngspice wrdata file of `ncols` (x, y) column pairs."""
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
