import math
import os

F0 = 2.44e9                 # the specification's centre frequency, Hz
W0 = 2 * math.pi * F0
T0 = 290.0                  # noise reference temperature, K (the specification's section 3)
TEMP_C = 27.0               # circuit temperature of the tt corner, C
L_NM = 0.15                 # channel length of every swept device, um
RSH_POLY = 48.2             # poly sheet resistance, ohm/sq (DR-4)
K_CONTACT = 3               # gate contacted at one end: RG = Rsh*Wf/(3*nf*L) (DR-4)
DIFF_LEN = 0.31             # contacted diffusion length between fingers, um
Q_IND = 8.0                 # Q of every external inductor at 2.44 GHz (the specification's section 1)

CORNERS = {
    # corner: (fet parameters, res parameters, cap parameters, corner file, rescap file)
    "tt": ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
           "corners/tt.spice", "rescap/res_typical__cap_typical.spice"),
    "ss_high": ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                "corners/ss.spice", "rescap/res_high__cap_high.spice"),
    "ff_low": ("parameters_fet_ff.spice", "parameters_res_low.spice", "parameters_cap_low.spice",
               "corners/ff.spice", "rescap/res_low__cap_low.spice"),
}

# specification corners: kit corner, vdd, temperature
SPEC_CORNERS = {
    "tt": ("tt", 1.8, 27.0),
    "ss_hot": ("ss_high", 1.62, 85.0),
    "ss_cold": ("ss_high", 1.62, -40.0),
    "ff_cold": ("ff_low", 1.98, -40.0),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice 45 prints this line once it has read ngbehavior=hsa. A log without it is rejected,
# because the kit's models are written for that mode.
COMPAT_LINE = "Note: Compatibility modes selected: hs a"


class KitError(RuntimeError):
    pass


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the sizing script needs the kit's sky130A models")
    comb = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(comb):
        raise KitError(f"kit folder missing: {comb} (PDK_ROOT={root})")
    return comb


def header(corner="tt", temp_c=TEMP_C):
    """Return the kit header text for `corner`, checking that each included file exists."""
    if corner not in CORNERS:
        raise KitError(f"unknown corner '{corner}': known corners are {', '.join(sorted(CORNERS))}")
    comb = kit_dir()
    fet, res, cap, corner_file, rescap = CORNERS[corner]
    cont = os.path.join(comb, "continuous")
    files = [os.path.join(cont, f) for f in (fet, res, cap, "models_global.spice",
                                             "models_fet.spice", "models_bjt.spice",
                                             "models_diodes.spice", "models_resistors.spice",
                                             "models_capacitors.spice")]
    process = os.path.basename(corner_file).split(".")[0]
    files += [os.path.join(comb, corner_file),
              os.path.join(comb, os.path.dirname(corner_file), process, "specialized_cells.spice"),
              os.path.join(comb, rescap),
              os.path.join(comb, rescap.replace(".spice", "__lin.spice"))]
    for f in files:
        if not os.path.isfile(f):
            raise KitError(f"kit file missing: {f}")
    lines = [f"* kit header: corner {corner}, {temp_c:g} C, written by sizing/kit.py from $PDK_ROOT",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {f}" for f in files]
    lines += [".option seed=1", f".temp {temp_c:g}"]
    return "\n".join(lines) + "\n"


def dtemp_290(temp_c=TEMP_C):
    """dtemp that holds a resistor's noise at 290 K in a run at temp_c (a `temp=` would not)."""
    return T0 - (temp_c + 273.15)


def rg_estimate(wf, nf, l=L_NM, rsh=RSH_POLY, k=K_CONTACT):
    """Gate resistance of nf fingers of width wf (um): RG = Rsh*Wf/(k*nf*L) (DR-4)."""
    if wf <= 0 or nf < 1 or l <= 0:
        raise ValueError(f"bad finger geometry wf={wf} nf={nf} l={l}")
    return rsh * wf / (k * nf * l)


def nfet_line(name, d, g, s, b, wf, nf, l=L_NM):
    """An nfet_01v8 instance: w is the total width; junctions as the cells estimate them:
    ad = as = 0.31*W/2 (diffusion shared between fingers), pd = ps = W + 0.62*nf."""
    w = wf * nf
    ad = DIFF_LEN * w / 2
    pd = w + 2 * DIFF_LEN * nf
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8 w={w:.6g} l={l:g} nf={nf:d} "
            f"ad={ad:.6g} as={ad:.6g} pd={pd:.6g} ps={pd:.6g}")


def ind_r(l_h, q=Q_IND, f=F0):
    """Series resistance of an inductor of Q = q at f: R = 2*pi*f*L/q."""
    return 2 * math.pi * f * l_h / q
