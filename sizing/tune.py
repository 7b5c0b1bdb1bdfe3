import argparse
import datetime
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import differential_evolution, minimize

from . import kit, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# each top's core and the core's leaves, in the order they are written
TOPS = {
    "lna": ("lna_core", ["lna_stage1", "lna_stage2", "lna_output", "lna_bias", "lna_enable"]),
    "lna_cr": ("lna_cr_core", ["lna_cr_stage1", "lna_cr_stage2", "lna_output", "lna_cr_bias",
                               "lna_enable"]),
}

# a top's own bounds where the cascade's would break it: above about 26 um of side the variant's
# g2 follows m through cd1 and ld1 and the mid node rings (doc/failures/cr-mid-node-follower.md)
BOUNDS = {"lna": {}, "lna_cr": {"a_cd1": (6.0, 26.0)}}

# bounds that hold the total capacitance between the MIM's nets, not the MIM alone: on an
# extracted core the side shrinks by what extraction puts across those nets
TOTAL_BOUNDS = {"lna": set(), "lna_cr": {"a_cd1"}}

# cap_mim_m3_1 at the nominal corner: C = ca*(side + dw)^2
MIM_CA = 2.0e-15
MIM_DW = 0.15

# ceiling on S21 at ff_cold, dB. The variant's P1dB at ff_cold falls about 0.6 dB for each dB of
# gain there (the third recorded attempt: +0.8 dB of S21, -0.48 dB of P1dB), so its ceiling holds
# today's gain: 15.28 dB in this tuner's --check-only of the schematic with the passives of commit
# 7f63efb, where make tune-cr-p1db reads -28.90 dBm
S21_FF_COLD_MAX = {"lna": None, "lna_cr": 15.3}

# a refused candidate costs more than this, and the cost of every other one is capped at it
REFUSED = 1e6

# PARAMS name the cascade's cells, and the variant holds the same instances in its own cells
RENAME = {
    "lna": {},
    "lna_cr": {"lna": "lna_cr", "lna_stage1": "lna_cr_stage1", "lna_stage2": "lna_cr_stage2"},
}

# name, cell, instance, MIM plates on the extracted core, unit, lower and upper bound, step
PARAMS = [
    ("lg1", "lna", "XLG1", None, "n", 3.0, 16.0, 0.05),
    ("ls1", "lna", "XLS1", None, "n", 0.3, 5.0, 0.05),
    ("ld1", "lna", "XLD1", None, "n", 3.0, 16.0, 0.05),
    ("ls2", "lna", "XLS2", None, "n", 0.3, 6.0, 0.05),
    ("ld2", "lna", "XLD2", None, "n", 3.0, 16.0, 0.05),
    ("a_cex1", "lna_stage1", "XCEX1", ("g1", "s1"), "", 2.0, 20.0, 0.1),
    ("a_cin", "lna_stage1", "XCIN", ("g1", "in"), "", 28.0, 36.0, 0.1),
    ("a_cd1", "lna_stage2", "XCD1", ("g2", "i2"), "", 6.0, 40.0, 0.1),
    ("a_cex2", "lna_stage2", "XCEX2", ("g2", "s2"), "", 2.0, 20.0, 0.1),
    ("a_cd2", "lna_output", "XCD2", ("d2", "out"), "", 4.0, 30.0, 0.1),
]

S21_TARGET = 13.5
FIGURES = ["s21_db", "s11_band_db", "s22_band_db", "s21_ripple_db", "f_peak_ghz", "bw_ghz",
           "k_min", "delta_max", "av1", "nf_db", "nf_excess_db"]

# corner check
TARGETS = [
    ("s21_db", ">=", 7.0, "locked limit"), ("nf_db", "<=", 5.5, "locked limit"),
    ("s11_band_db", "<=", -10.0, "target (-8 locked)"), ("s22_band_db", "<=", -10.0, "own row"),
    ("s21_ripple_db", "<=", 1.0, "own row"), ("k_min", ">=", 1.05, "target (1.001 locked)"),
    ("delta_max", "<=", 0.999, "locked limit"), ("av1", "<=", 4.0, "target (DR-7)"),
    ("nf_excess_db", "<=", 0.2, "own row"),
]


class TuneError(RuntimeError):
    pass


def check_top(top):
    if top not in TOPS:
        raise TuneError(f"unknown top '{top}': the tuner knows {', '.join(sorted(TOPS))}")


def cell_of(top, cell):
    """The name in `top` of the cascade's cell `cell`."""
    check_top(top)
    return RENAME[top].get(cell, cell)


def read_cells(core=None, top="lna"):
    """The netlists' text: the top cell's files, and the core's (the cells, or an extracted
    netlist), each checked to exist. Returns (texts by name, the order to write them)."""
    check_top(top)
    core_cell, leaves = TOPS[top]
    names = ["ind_q8", top] + (leaves + [core_cell] if core is None else [])
    out = {}
    for c in names:
        p = os.path.join(ROOT, "cells", c + ".spice")
        if not os.path.isfile(p):
            raise TuneError(f"cell file missing: {p}")
        with open(p) as f:
            out[c] = f.read()
    if core is not None:
        if not os.path.isfile(core):
            raise TuneError(f"extracted core missing: {core} (make it with `signoff extract` "
                            "of the core's configuration, or tune the schematic with --schematic)")
        with open(core) as f:
            text = f.read()
        if not re.search(rf"^\.subckt {core_cell}\s", text, re.M):
            raise TuneError(f"{core}: no .subckt {core_cell}")
        out["core"] = text
        names = ["ind_q8", "core", top]
    else:
        names = ["ind_q8"] + leaves + [core_cell, top]
    return out, names


def _inst_re(inst):
    return re.compile(rf"^({inst}\s.*?)$", re.M)


def _cell_line(cells, cell, inst):
    """The line of instance `inst` in cells/`cell`.spice, or TuneError naming both."""
    m = _inst_re(inst).search(cells[cell])
    if not m:
        raise TuneError(f"cells/{cell}.spice: no line for {inst}")
    return m.group(1)


def parametrise(cells, top="lna"):
    """Return (texts with {param} in place of each tuned value, the present values)."""
    cells = dict(cells)
    x0 = {}
    for name, cell, inst, nets, unit, lo, hi, step in PARAMS:
        cell = cell_of(top, cell)
        if unit == "n":
            where = cell
            line = _cell_line(cells, cell, inst)
            v = re.search(r"\bl=([0-9.]+)n\b", line)
            if not v:
                raise TuneError(f"cells/{cell}.spice: {inst} has no l=...n: '{line}'")
            x0[name] = float(v.group(1))
            new = line[:v.start()] + f"l={{{name}*1e-9}}" + line[v.end():]
        else:
            if "core" in cells:
                where = "core"
                pat = re.compile(rf"^(X\S+ {nets[0]} {nets[1]} sky130_fd_pr__cap_mim_m3_1 .*)$", re.M)
                found = pat.findall(cells["core"])
                if len(found) != 1:
                    raise TuneError(f"extracted core: {len(found)} MIMs from {nets[0]} to {nets[1]}"
                                    " (one expected)")
                line = found[0]
            else:
                where = cell
                line = _cell_line(cells, cell, inst)
            w = re.search(r"\bw=([0-9.]+)", line)
            l_ = re.search(r"\bl=([0-9.]+)", line)
            if not w or not l_ or w.group(1) != l_.group(1):
                raise TuneError(f"{where}: {inst} is not a square w=a l=a: '{line}'")
            x0[name] = float(w.group(1))
            new = re.sub(r"\bw=[0-9.]+", f"w={{{name}}}", line)
            new = re.sub(r"\bl=[0-9.]+", f"l={{{name}}}", new)
        cells[where] = cells[where].replace(line, new)
    return cells, x0


def bound_notes(top, bound, para, core):
    """A line for each side bound that an extracted core's parasitic shrank."""
    out = []
    for name, c in para.items():
        nets = next(p[3] for p in PARAMS if p[0] == name)
        hi = BOUNDS[top][name][1]
        out.append(f"{nets[0]}-{nets[1]} parasitic on {core}: {c * 1e15:.1f} fF besides the MIM; "
                   f"{name}'s side bound {hi:g} -> {bound[name][1]:g} um, so that MIM and parasitic "
                   f"stay under {mim_cap(hi) * 1e12:.3f} pF")
    return out


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)f?$", re.I)


def spice_value(text):
    """A SPICE number with an optional scale (1.3648e-13, 136.48f, 0.136p), or None."""
    m = _VALUE.match(text)
    if not m:
        return None
    return float(m.group(1)) * _SCALE.get(m.group(2).lower(), 1.0)


def parasitic_between(text, path, a, b):
    """Sum of the capacitors (C lines) between nets a and b of an extracted netlist, in F. A MIM
    is an X line, so it is not counted. Stops when either net is absent."""
    nets = set()
    total = 0.0
    for n, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*+.$":
            if words and words[0].lower() == ".subckt":
                nets.update(words[2:])
            continue
        kind = words[0][0].lower()
        if kind == "x":
            ends = [i for i, w in enumerate(words) if "=" in w]
            nets.update(words[1:(ends[0] if ends else len(words)) - 1])
        else:
            nets.update(words[1:5 if kind == "m" else 3])
        if kind == "c" and len(words) >= 4 and {words[1], words[2]} == {a, b}:
            v = spice_value(words[3])
            if v is None:
                raise TuneError(f"{path}:{n}: capacitor value not read: '{line.strip()}'")
            total += v
    absent = [net for net in (a, b) if net not in nets]
    if absent:
        raise TuneError(f"{path}: no net {' or '.join(absent)} (the capacitance between {a} and "
                        f"{b} bounds a MIM's side)")
    return total


def mim_cap(side):
    return MIM_CA * (side + MIM_DW) ** 2


def core_bounds(top, core_text=None, core_path=None):
    """Each parameter's (lower, upper) bound, and the parasitic found across each MIM whose bound
    is a total. On an extracted core such a side shrinks so that the MIM at its nominal plus the
    parasitic stays at the total of the side bound alone."""
    check_top(top)
    bounds = {p[0]: BOUNDS[top].get(p[0], (p[5], p[6])) for p in PARAMS}
    found = {}
    if core_text is None:
        return bounds, found
    for name, _cell, _inst, nets, _unit, _lo, _hi, step in PARAMS:
        if name not in TOTAL_BOUNDS[top]:
            continue
        lo, hi = bounds[name]
        para = parasitic_between(core_text, core_path, *nets)
        room = mim_cap(hi) - para
        side = math.sqrt(room / MIM_CA) - MIM_DW if room > 0 else 0.0
        if side < lo:
            raise TuneError(f"{core_path}: {para * 1e15:.1f} fF between {nets[0]} and {nets[1]} "
                            f"leaves {name} a side of {side:.2f} um, under its lower bound {lo:g} um")

        # on the rounding step, so that the rounded result stays inside
        bounds[name] = (lo, round(math.floor(side / step + 1e-9) * step, 3))
        found[name] = para
    return bounds, found


FIXTURE_SP = """Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout iref en vdd 0 lna
"""

FIXTURE_NOISE = """Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 10u
Vs src 0 dc 0 ac 1
Rs src rfin 50
Rl rfout 0 50 noisy=0
Xdut rfin rfout iref en vdd 0 lna
"""

# measurements of candidate $k
SP_BODY = """echo "@@ c$k"
sp lin 17 2.40e9 2.48e9 1
let g = real(db(S_2_1))
let s21_db = g[8]
let s11_band_db = vecmax(real(db(S_1_1)))
let s22_band_db = vecmax(real(db(S_2_2)))
let s21_ripple_db = vecmax(g) - vecmin(g)
let ks = $tk/290
let nf_excess_db = 10*log10(1 + (10^(real(NF[8])/10) - 1)*ks) - 10*log10(1 + (10^(real(NFmin[8])/10) - 1)*ks)
print s21_db s11_band_db s22_band_db s21_ripple_db nf_excess_db
sp lin 151 1e9 4e9
let gw = real(db(S_2_1))
let fw = real(frequency)
let gpk = vecmax(gw)
let ipk = 0
let n = length(gw)
let i = 0
while i < n
  if gw[i] = gpk
    let ipk = i
  end
  let i = i + 1
end
let f_peak_ghz = fw[ipk]/1e9
if ipk > 0
  if ipk < n - 1
    let den = gw[ipk-1] - 2*gw[ipk] + gw[ipk+1]
    if den < 0
      let f_peak_ghz = (fw[ipk] + 0.5*(gw[ipk-1] - gw[ipk+1])/den*(fw[1] - fw[0]))/1e9
    end
  end
end
let ilo = ipk
while ilo > 0
  if gw[ilo] < gpk - 3
    break
  end
  let ilo = ilo - 1
end
let ihi = ipk
while ihi < n - 1
  if gw[ihi] < gpk - 3
    break
  end
  let ihi = ihi + 1
end
let bw_ghz = (fw[ihi] - fw[ilo])/1e9
if ilo = 0
  let bw_ghz = -1
end
if ihi = n - 1
  let bw_ghz = -1
end
print f_peak_ghz bw_ghz
sp dec 40 0.1e9 20e9
let dlt = mag(S_1_1*S_2_2 - S_1_2*S_2_1)
let kk = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + dlt^2)/(2*mag(S_1_2*S_2_1))
let k_min = vecmin(kk)
let delta_max = vecmax(dlt)
print k_min delta_max
ac lin 1 2.44e9 2.44e9
let av1 = mag(v(xdut.d1)/v(xdut.xc.g1))
print av1
"""

NOISE_BODY = """noise v(rfout) Vs lin 1 2.44e9 2.44e9 1
let tkv = $tk
let n_src = onoise_rs^2
let f1 = (onoise_spectrum^2 - n_src)/(n_src*290/tkv)
let nf_db = 10*log10(1 + f1)
echo "@@ c$k"
print nf_db
"""


def _deck(cells, order, fixture, body, cands, corner, top="lna"):
    proc, vdd, temp = kit.SPEC_CORNERS[corner]
    names = [p[0] for p in PARAMS]
    text = [f".param vdd={vdd:g}"]
    text += [".param " + " ".join(f"{n}={v:.6g}" for n, v in zip(names, cands[0]))]
    text += [cells[c] for c in order]
    text.append(fixture.replace(" lna\n", f" {top}\n"))
    text.append(".control")
    text.append("set noaskquit")

    # ngspice refers its noise to the circuit temperature, the figures to 290 k
    text.append(f'set tk = "{temp + 273.15:.6g}"')
    for k, x in enumerate(cands):
        for n, v in zip(names, x):
            text.append(f"alterparam {n} = {v:.6g}")
        text.append("reset")
        text.append(body.replace("$k", str(k)))
        text.append("destroy all")
    text.append(".endc")
    text.append(".end")
    return "\n".join(text) + "\n"


def evaluate(folder, cells, order, cands, corner="tt", tag="batch", top="lna"):
    """Figures of each candidate (a list of dicts, None where a figure is missing). Each of the
    two simulations runs in its own folder under `folder`."""
    proc, vdd, temp = kit.SPEC_CORNERS[corner]
    out = [dict() for _ in cands]
    for kind, fixture, body in (("sp", FIXTURE_SP, SP_BODY), ("noise", FIXTURE_NOISE, NOISE_BODY)):
        deck = _deck(cells, order, fixture, body, cands, corner, top)
        name = f"{tag}_{kind}"
        try:
            res = spice.run_deck(folder, name, deck, timeout=60 + 20 * len(cands), corner=proc,
                                 temp_c=temp)
        except spice.SettingsError:
            raise
        except spice.SpiceError as e:
            print(f"tune: {e}", file=sys.stderr)
            res = {}
        for k in range(len(cands)):
            out[k].update(res.get(f"c{k}", {}))
    return [o if all(f in o for f in FIGURES) else None for o in out]


def over_ceiling(figs, s21_ff_cold_max):
    """dB by which S21 at ff_cold stands over its ceiling (0 under it, or with no ceiling)."""
    if s21_ff_cold_max is None:
        return 0.0
    if "ff_cold" not in kit.SPEC_CORNERS:
        raise TuneError("the S21 ceiling is set at ff_cold, which is not among the corners run")
    return max(0.0, figs["ff_cold"]["s21_db"] - s21_ff_cold_max)


def cost(figs, x, av1_max=3.9, s21_tt=13.0, s21_ss_hot=9.5, excess_tt=0.08, excess_max=0.15,
         s21_ff_cold_max=None):
    """Tuning objective; figs maps each corner to its figures (or None)."""
    if any(figs.get(c) is None for c in kit.SPEC_CORNERS):
        return 1e3

    # refused past the ceiling, and still led back toward it
    over = over_ceiling(figs, s21_ff_cold_max)
    if over > 0:
        return REFUSED + 1.0 + 100 * over
    p = dict(zip([q[0] for q in PARAMS], x))
    tt, sh = figs["tt"], figs["ss_hot"]
    c = tt["nf_db"]
    for corner, f in figs.items():
        g11 = -13.0 if corner == "tt" else -11.0
        c += 2 * max(0.0, f["s11_band_db"] - g11)
        c += 2 * max(0.0, f["s22_band_db"] + 11)
        c += 4 * max(0.0, f["s21_ripple_db"] - 0.8)
        c += 20 * max(0.0, 1.1 - f["k_min"])
        c += 4 * max(0.0, f["av1"] - av1_max)
        c += 10 * max(0.0, f["nf_excess_db"] - (excess_tt if corner == "tt" else excess_max))
    c += 2 * max(0.0, s21_tt - tt["s21_db"])
    c += 2 * max(0.0, s21_ss_hot - sh["s21_db"])
    c += 0.5 * max(0.0, sh["nf_db"] - 5.0)
    c += 40 * max(0.0, abs(tt["f_peak_ghz"] - 2.44) - 0.015)
    c += 2 * max(0.0, p["lg1"] + p["ls1"] - 18.0)
    return c if s21_ff_cold_max is None else min(c, REFUSED)


def misses(f, corner, s21_ff_cold_max=None):
    """Names of the design targets that a corner's figures miss."""
    out = []
    for name, op, bound, _why in TARGETS:
        v = f[name]
        if (op == ">=" and v < bound) or (op == "<=" and v > bound):
            out.append(name)
    if corner == "ff_cold" and s21_ff_cold_max is not None and f["s21_db"] > s21_ff_cold_max:
        out.append(f"s21_db over its ceiling of {s21_ff_cold_max:g} dB")
    return out


class Evaluator:
    """Counts candidates and splits each population into `workers` runs a corner."""

    def __init__(self, folder, cells, order, workers, av1_max=3.9, s21_tt=13.0, s21_ss_hot=9.5,
                 excess_tt=0.08, excess_max=0.15, top="lna", s21_ff_cold_max=None):
        self.folder, self.cells, self.order, self.workers = folder, cells, order, workers
        self.targets = (av1_max, s21_tt, s21_ss_hot, excess_tt, excess_max, s21_ff_cold_max)
        self.top = top
        self.n = 0
        self.batches = 0
        self.best = (math.inf, None, None)

    def many(self, xs):
        """Cost of each candidate at every corner."""
        xs = [list(map(float, x)) for x in xs]
        nch = min(self.workers, len(xs))
        jobs = [(corner, i, xs[i::nch]) for corner in kit.SPEC_CORNERS for i in range(nch)]
        self.batches += 1
        b = self.batches % 2

        def job(j):
            corner, i, part = j
            return evaluate(os.path.join(self.folder, f"w{i}"), self.cells, self.order, part,
                            corner=corner, tag=f"{corner}_b{b}", top=self.top)

        with ThreadPoolExecutor(max_workers=self.workers) as ex:
            res = list(ex.map(job, jobs))
        figs = [dict() for _ in xs]
        for (corner, i, part), r in zip(jobs, res):
            for j, f in enumerate(r):
                figs[i + j * nch][corner] = f
        costs = []
        for x, f in zip(xs, figs):
            c = cost(f, x, *self.targets)
            costs.append(c)
            if c < self.best[0]:
                self.best = (c, x, f)
        self.n += len(xs)
        return np.array(costs)


def rounded(x):
    return [round(round(v / p[7]) * p[7], 3) for v, p in zip(x, PARAMS)]


def fmt_values(x):
    out = []
    for v, (name, cell, inst, nets, unit, *_rest) in zip(x, PARAMS):
        if unit == "n":
            out.append(f"{inst} ({name}) l={v:.2f}n")
        else:
            c = 2.0e-15 * v * v   # about 2 fF/um2 (cap_mim_m3_1), for reading only
            out.append(f"{inst} ({name}) w={v:.1f} l={v:.1f} (about {c * 1e12:.2f} pF)")
    return out


def fmt_figs(f):
    if f is None:
        return "no figures: the simulation failed"
    return ", ".join(f"{k} {f[k]:.4g}" for k in FIGURES)


def write_result(path, top, view, x):
    with open(path, "w") as f:
        f.write("# the values of the corner check, written by sizing/tune.py; make tune-cr-p1db reads them\n")
        f.write(f"top = {top}\nview = {view}\n")
        for v, p in zip(x, PARAMS):
            f.write(f"{p[0]} = {v:g}\n")


def read_result(run):
    """(top, view, values by name) from a run folder's result.txt."""
    path = os.path.join(run, "result.txt")
    if not os.path.isfile(path):
        raise TuneError(f"{path}: missing (a tune run writes it once its corner check is done)")
    got = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip() or line.startswith("#"):
                continue
            key, eq, value = line.partition("=")
            if not eq or not value.strip():
                raise TuneError(f"{path}:{n}: not read: '{line.strip()}'")
            got[key.strip()] = value.strip()
    names = [p[0] for p in PARAMS]
    unknown = sorted(set(got) - set(names) - {"top", "view"})
    lost = [k for k in ["top", "view"] + names if k not in got]
    if unknown or lost:
        raise TuneError(f"{path}: " + "; ".join(
            ([f"unknown {', '.join(unknown)}"] if unknown else [])
            + ([f"missing {', '.join(lost)}"] if lost else [])))
    check_top(got["top"])
    values = {}
    for k in names:
        try:
            values[k] = float(got[k])
        except ValueError:
            raise TuneError(f"{path}: {k} is not a number: '{got[k]}'") from None
    return got["top"], got["view"], values


def valued_cells(run, values):
    """The subcircuits of a run's cells.spice with its parameters replaced by values, by name."""
    path = os.path.join(run, "cells.spice")
    if not os.path.isfile(path):
        raise TuneError(f"{path}: missing (the tuner writes it when the run starts)")
    with open(path) as f:
        text = f.read()
    for name, v in values.items():
        text = text.replace(f"{{{name}*1e-9}}", f"{v:g}n").replace(f"{{{name}}}", f"{v:g}")
    left = re.search(r"\{(" + "|".join(values) + r")\b", text)
    if left:
        raise TuneError(f"{path}: parameter {left.group(1)} left after the values were written")
    cells = {}
    for m in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text, re.M | re.S):
        cells[m.group(1)] = m.group(0).rstrip("\n") + "\n"
    if not cells:
        raise TuneError(f"{path}: no subcircuit")
    return cells


def apply_run(run, deck, out):
    """Write a tune run's cells with its values, its p1db deck pointed at them and a configuration
    around both into `out`, so that signoff sim reads P1dB before the cells are edited. Returns the
    configuration's path."""
    top, view, values = read_result(run)
    core_cell, leaves = TOPS[top]
    cells = valued_cells(run, values)
    need = [top, core_cell] + (leaves if view == "schematic" else [])
    lost = [c for c in need if c not in cells]
    if lost:
        raise TuneError(f"{os.path.join(run, 'cells.spice')}: no subcircuit {', '.join(lost)}")
    if not os.path.isfile(deck):
        raise TuneError(f"{deck}: missing (benches/generate_cr.py p1db writes the variant's)")
    with open(deck) as f:
        text = f.read()
    cell_dir = os.path.join(out, "cells")
    for c in cells:
        line = f".include cells/{c}.spice\n"
        if c in (top, core_cell) and line not in text:
            raise TuneError(f"{deck}: no '{line.strip()}'")
        text = text.replace(line, f".include {cell_dir}/{c}.spice\n")
    if re.search(r"^\.include cells/", text, re.M):
        raise TuneError(f"{deck}: includes a cell that the run does not hold")
    os.makedirs(cell_dir, exist_ok=True)
    for c, body in cells.items():
        with open(os.path.join(cell_dir, c + ".spice"), "w") as f:
            f.write(body)

    title, _, body = text.partition("\n")
    with open(os.path.join(out, "p1db.sp"), "w") as f:
        f.write(f"{title}\n* written by sizing/tune.py --apply from {deck} with the values of {run}\n"
                f"{body}")

    # leaves of the schematic, or the extracted core as the one leaf
    listed = ", ".join(f'"{c}"' for c in (leaves if view == "schematic" else [core_cell]))
    config = os.path.join(out, "p1db.toml")
    with open(config, "w") as f:
        f.write(f"# written by sizing/tune.py --apply: the p1db bench on the values of {run}\n"
                f'include = "signoff/nestmatch_lna.limits.toml"\n\n[library]\n'
                f"cells = [{listed}]\n"
                f'schematic = "{cell_dir}/{{cell}}.spice"\n\n[[bench]]\nname = "p1db"\n'
                f'deck = "{out}/p1db.sp"\nminutes = 10\n')
    print(f"tune: {top} with the values of {run} ({view}): "
          + "; ".join(fmt_values([values[p[0]] for p in PARAMS])))
    print(f"tune: cells in {cell_dir}, deck {out}/p1db.sp, configuration {config}")
    return config


def main(argv=None):
    try:
        return _run(argv)
    except spice.SettingsError as e:
        print(f"tune: FAILED: {e}", file=sys.stderr)
        return 1


def _run(argv):
    ap = argparse.ArgumentParser(description="tune the RF passives of the whole chain at the "
                                 "four corners")
    ap.add_argument("--build", default="build/tune", help="parent of the run folder")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--maxiter", type=int, default=60, help="generations of the evolution (0: the polish alone, from the present values)")
    ap.add_argument("--popsize", type=int, default=6, help="population per parameter")
    ap.add_argument("--polish", type=int, default=300, help="Nelder-Mead evaluations")
    ap.add_argument("--workers", type=int, default=4, help="parallel ngspice runs (<= 4)")
    ap.add_argument("--top", default="lna",
                    help=f"the top cell to tune: {', '.join(sorted(TOPS))} (default lna)")
    ap.add_argument("--core", default=None,
                    help="the extracted core's netlist (default build/extracted/CORE.spice, "
                         "from signoff extract of the core's configuration)")
    ap.add_argument("--schematic", action="store_true",
                    help="tune on the core's schematic cells, not the extracted core")
    ap.add_argument("--av1-max", type=float, default=3.9,
                    help="stage 1's gain V(d1)/V(g1) above which the cost grows: less of it before M2 "
                         "raises the input P1dB")
    ap.add_argument("--s21-tt", type=float, default=13.0, help="S21 at tt under which the cost grows, dB")
    ap.add_argument("--s21-ss-hot", type=float, default=9.5, help="S21 at ss_hot under which the cost grows, dB")
    ap.add_argument("--nf-excess-tt", type=float, default=0.08,
                    help="NF - NFmin at tt above which the cost grows, dB")
    ap.add_argument("--nf-excess-max", type=float, default=0.15,
                    help="NF - NFmin at the other corners above which the cost grows, dB")
    ap.add_argument("--s21-ff-cold-max", type=float, default=None,
                    help="S21 at ff_cold above which a candidate is refused, dB (default: the top's, "
                         + ", ".join(f"{t} {v if v is not None else 'none'}"
                                     for t, v in S21_FF_COLD_MAX.items()) + ")")
    ap.add_argument("--check-only", action="store_true",
                    help="no search: evaluate the cells' present values at the four corners")
    ap.add_argument("--apply", metavar="RUN", default=None,
                    help="no simulation: write RUN's cells with its result, --deck pointed at them "
                         "and a configuration of the p1db bench into --out")
    ap.add_argument("--deck", default=None, help="the p1db deck that --apply points at the cells")
    ap.add_argument("--out", default=None, help="the folder that --apply writes")
    a = ap.parse_args(argv)
    if a.apply is not None:
        if not a.deck or not a.out:
            ap.error("--apply needs --deck and --out")
        try:
            apply_run(a.apply, a.deck, a.out)
        except TuneError as e:
            print(f"tune: FAILED: {e}", file=sys.stderr)
            return 1
        return 0
    if not 1 <= a.workers <= 4:
        ap.error("--workers must be 1 to 4")
    if a.top not in TOPS:
        ap.error(f"unknown top '{a.top}': the tuner knows {', '.join(sorted(TOPS))}")
    ceiling = a.s21_ff_cold_max if a.s21_ff_cold_max is not None else S21_FF_COLD_MAX[a.top]
    core_cell = TOPS[a.top][0]
    core = a.core or os.path.join("build", "extracted", core_cell + ".spice")
    now = datetime.datetime.now()
    run = os.path.join(a.build, "run-" + now.strftime("%Y%m%d-%H%M%S"))
    os.makedirs(run, exist_ok=True)
    try:
        kit.header()
        texts, order = read_cells(None if a.schematic else core, a.top)
        cells, x0d = parametrise(texts, a.top)
        bound, para = core_bounds(a.top, texts.get("core"), core)
    except (kit.KitError, TuneError) as e:
        print(f"tune: FAILED: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(run, "cells.spice"), "w") as f:
        f.write("* the cells with the tuned values as parameters, written by sizing/tune.py\n")
        f.write("\n".join(cells[c] for c in order))
    x0 = [x0d[p[0]] for p in PARAMS]
    print(f"tune: run folder {run}")
    print("tune: present values: " + "; ".join(fmt_values(x0)))
    print(f"tune: top {a.top}, core: "
          + (f"cells/{core_cell}.spice and its leaves" if a.schematic else core))
    for line in bound_notes(a.top, bound, para, core):
        print("tune: " + line)
    print("tune: S21 at ff_cold " + (f"refused above {ceiling:g} dB" if ceiling is not None
                                      else "without a ceiling"))
    ev = Evaluator(run, cells, order, a.workers, a.av1_max, a.s21_tt, a.s21_ss_hot,
                   a.nf_excess_tt, a.nf_excess_max, a.top, ceiling)
    ev.many([x0])
    c0, _x, f0 = ev.best
    print(f"tune: present values, cost {c0:.4f}")
    for corner in kit.SPEC_CORNERS:
        print(f"tune:   {corner}: {fmt_figs(f0.get(corner) if f0 else None)}")
    if a.check_only:
        xr = x0
    else:
        bounds = [bound[p[0]] for p in PARAMS]
        x0c = [min(max(v, lo), hi) for v, (lo, hi) in zip(x0, bounds)]

        def vec(xt):
            return ev.many(np.atleast_2d(xt.T))

        gen = [0]

        def one_gen(xk, convergence=0.0):
            gen[0] += 1
            print(f"tune: generation {gen[0]}, {ev.n} candidates, best cost {ev.best[0]:.4f}",
                  flush=True)
            if gen[0] % 10 == 0:
                print("tune:   best so far: " + "; ".join(fmt_values(ev.best[1])), flush=True)

        if a.maxiter > 0:
            differential_evolution(vec, bounds, seed=a.seed, maxiter=a.maxiter,
                                   popsize=a.popsize, tol=1e-4, polish=False, init="sobol",
                                   x0=x0c, vectorized=True, updating="deferred",
                                   callback=one_gen)
            print(f"tune: evolution done: {ev.n} candidates, best cost {ev.best[0]:.4f}")
        xb = ev.best[1]
        lo = np.array([b[0] for b in bounds])
        hi = np.array([b[1] for b in bounds])

        def single(x):
            x = np.clip(x, lo, hi)
            c = float(ev.many([x])[0])
            if ev.n % 25 == 0:
                print(f"tune: polish, {ev.n} candidates, best cost {ev.best[0]:.4f}", flush=True)
            return c

        minimize(single, xb, method="Nelder-Mead",
                 options={"maxfev": a.polish, "xatol": 1e-3, "fatol": 1e-4})
        print(f"tune: polish done: {ev.n} candidates, best cost {ev.best[0]:.4f}")
        xr = rounded(ev.best[1])
    fin = Evaluator(os.path.join(run, "final"), cells, order, a.workers, a.av1_max, a.s21_tt,
                    a.s21_ss_hot, a.nf_excess_tt, a.nf_excess_max, a.top, ceiling)
    fin.many([xr])
    cr, _x, fr = fin.best
    print("tune: result (rounded): " + "; ".join(fmt_values(xr)))
    print(f"tune: result, cost {cr:.4f}")
    ok = fr is not None and all(fr.get(c) is not None for c in kit.SPEC_CORNERS)
    print("tune: corner check against the design targets: "
          + "; ".join(f"{n} {op} {b:g} ({w})" for n, op, b, w in TARGETS)
          + (f"; s21_db <= {ceiling:g} at ff_cold (ceiling)" if ceiling is not None else ""))
    for corner in kit.SPEC_CORNERS:
        f = fr.get(corner) if fr else None
        miss = misses(f, corner, ceiling) if f is not None else []
        ok = ok and not miss
        print(f"tune:   {corner}: {fmt_figs(f)}" + (f"; misses {', '.join(miss)}" if miss else ""))
    for v, p in zip(xr, PARAMS):
        lo, hi = bound[p[0]]
        if not lo <= v <= hi:
            ok = False
            print(f"tune:   {p[0]} {v:g} outside its bound {lo:g} to {hi:g}")
    write_result(os.path.join(run, "result.txt"), a.top, "schematic" if a.schematic else core, xr)
    print(f"tune: corner check {'met' if ok else 'NOT met'}; result in {run}/result.txt")
    return 0 if fr is not None else 1


if __name__ == "__main__":
    sys.exit(main())
