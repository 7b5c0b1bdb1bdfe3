import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
Z0 = 50.0
XDUT_LINE = "Xdut rfin rfout iref en vdd 0 lna"
INCLUDES = [
    ".include cells/ind_q8.spice",
    ".include cells/lna_core.spice",
    ".include cells/lna.spice",
]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*$")


# The p1db deck reads the drains xdut.d1, xdut.d2 and the gates xdut.xc.g1, xdut.xc.g2 (DR-12): the
# test networks hold them at DC, drains near vdd and gates at vdd/3, inside the devices' range.
PROBES = [
    "* the p1db deck's probe nets, at DC: drains near vdd, gates in the instance xc at vdd/3",
    "Rd1 vdd d1 1k",
    "Rd1l d1 vss 1meg",
    "Rd2 vdd d2 1k",
    "Rd2l d2 vss 1meg",
    "Xc vdd vss probe_gates",
]
PROBES_SUBCKT = "\n".join(
    [
        ".subckt probe_gates vdd vss",
        "Rg1a vdd g1 20k",
        "Rg1b g1 vss 10k",
        "Rg2a vdd g2 20k",
        "Rg2b g2 vss 10k",
        ".ends probe_gates",
    ]
)


def tee(loss_db):
    """Series and shunt resistors of a matched tee attenuator of loss_db on Z0."""
    k = 10 ** (loss_db / 20)
    return Z0 * (k - 1) / (k + 1), 2 * Z0 * k / (k * k - 1)


def network_subckt(loss_db, shunt_in=None):
    r1, r2 = tee(loss_db)
    lines = [
        "* DR-6 test network in place of the amplifier: a resistive tee, no transistors",
        ".subckt lna rfin rfout iref en vdd vss",
    ]
    if shunt_in is not None:
        lines.append(f"Rp rfin vss {shunt_in:.9g}")
    lines += [
        f"R1 rfin mid {r1:.9g}",
        f"R2 mid vss {r2:.9g}",
        f"R3 mid rfout {r1:.9g}",
        "* DC path for the bench's 10 uA reference sink",
        "Rir iref vdd 10k",
    ] + PROBES + [".ends lna", PROBES_SUBCKT]
    return "\n".join(lines)


def expected(loss_db, shunt_in=None):
    """S21 = 2*V(rfout)/E and V(rfout)/V(rfin) by nodal analysis, source and load Z0."""
    r1, r2 = tee(loss_db)
    gp = 0.0 if shunt_in is None else 1 / shunt_in
    # nodes: rfin, mid, rfout; source E = 1 behind Z0
    y = np.array(
        [
            [1 / Z0 + gp + 1 / r1, -1 / r1, 0.0],
            [-1 / r1, 2 / r1 + 1 / r2, -1 / r1],
            [0.0, -1 / r1, 1 / r1 + 1 / Z0],
        ]
    )
    v = np.linalg.solve(y, np.array([1 / Z0, 0.0, 0.0]))
    return 20 * math.log10(2 * v[2]), 20 * math.log10(v[2] / v[0])


def substituted(deck_name, subckt):
    path = deck_name if isinstance(deck_name, Path) else BENCHES / deck_name
    if not path.is_file():
        pytest.fail(f"{path}: bench deck missing")
    lines = path.read_text().splitlines()
    found = [ln.strip() for ln in lines if ln.strip().startswith(".include cells/")]
    if found != INCLUDES:
        pytest.fail(f"{path}: expected the include lines {INCLUDES}, found {found}")
    if sum(1 for ln in lines if ln.strip() == XDUT_LINE) != 1:
        pytest.fail(f"{path}: expected one line '{XDUT_LINE}'")
    out = [lines[0], ".param vdd=1.8", subckt]
    out += [ln for ln in lines[1:] if not ln.strip().startswith(".include cells/")]
    return "\n".join(out) + "\n"


def run_deck(tmp_path, deck_name, subckt, timeout=900):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH: the DR-6 test cannot run")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    deck = tmp_path / Path(deck_name).name
    deck.write_text(substituted(deck_name, subckt))
    try:
        res = subprocess.run(
            [ngspice, "-b", deck.name],
            cwd=tmp_path,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"{deck}: ngspice timed out after {timeout} s")
    log = res.stdout + res.stderr
    (tmp_path / (deck.name + ".log")).write_text(log)
    if res.returncode != 0:
        pytest.fail(f"{deck}: ngspice exited with {res.returncode}\n{log[-3000:]}")
    errors = [ln for ln in log.splitlines() if ln.lstrip().lower().startswith("error")]
    if errors:
        pytest.fail(f"{deck}: ngspice errors:\n" + "\n".join(errors[:20]))
    figures = {}
    for ln in log.splitlines():
        m = FIGURE.match(ln)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures, log


def figure(figures, name, deck_name, log):
    if name not in figures:
        pytest.fail(f"{deck_name}: figure {name} not printed\n{log[-3000:]}")
    return figures[name]


def test_tran_matched_attenuator(tmp_path):
    figs, log = run_deck(tmp_path, "tran.sp", network_subckt(3.0))
    gain = figure(figs, "gain_tran_db", "tran.sp", log)
    s21 = figure(figs, "s21_tran_db", "tran.sp", log)
    err = figure(figs, "gain_err_db", "tran.sp", log)
    print(f"tran on the 3 dB attenuator: gain_tran_db {gain:.4f}, s21_tran_db {s21:.4f}, gain_err_db {err:.4f}")
    assert abs(gain + 3.0) <= 0.1, f"tran.sp: gain_tran_db {gain} dB, expected -3.0 +/- 0.1 dB"
    assert abs(s21 + 3.0) <= 0.1, f"tran.sp: s21_tran_db {s21} dB, expected -3.0 +/- 0.1 dB"
    assert err <= 0.1, f"tran.sp: gain_err_db {err} dB on a linear network"


def test_p1db_matched_attenuator(tmp_path):
    figs, log = run_deck(tmp_path, "p1db.sp", network_subckt(3.0))
    g_ss = figure(figs, "g_ss_db", "p1db.sp", log)
    print(f"p1db on the 3 dB attenuator: g_ss_db {g_ss:.4f}")
    assert abs(g_ss + 3.0) <= 0.1, f"p1db.sp: g_ss_db {g_ss} dB, expected -3.0 +/- 0.1 dB"
    # a linear network never compresses: the deck must not report a P1dB
    assert "ip1db_dbm" not in figs, f"p1db.sp: ip1db_dbm {figs.get('ip1db_dbm')} printed for a linear network"


def test_tran_mismatched_network_gain_is_s21_not_pin_referred(tmp_path):
    s21_db, pin_ref_db = expected(3.0, shunt_in=100.0)
    assert abs(s21_db - pin_ref_db) > 0.5, "the mismatched case does not separate the two gains"
    figs, log = run_deck(tmp_path, "tran.sp", network_subckt(3.0, shunt_in=100.0))
    gain = figure(figs, "gain_tran_db", "tran.sp", log)
    s21 = figure(figs, "s21_tran_db", "tran.sp", log)
    print(
        f"tran on the mismatched network: gain_tran_db {gain:.4f}, s21_tran_db {s21:.4f}; "
        f"nodal S21 {s21_db:.4f}, pin-referred {pin_ref_db:.4f}"
    )
    assert abs(gain - s21_db) <= 0.1, f"tran.sp: gain_tran_db {gain} dB, S21 by nodal analysis {s21_db:.3f} dB"
    assert abs(s21 - s21_db) <= 0.1, f"tran.sp: s21_tran_db {s21} dB, S21 by nodal analysis {s21_db:.3f} dB"
    assert abs(gain - pin_ref_db) > 0.4, f"tran.sp: gain_tran_db {gain} dB reads as the pin-referred gain"
