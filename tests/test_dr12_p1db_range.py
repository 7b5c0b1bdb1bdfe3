"""DR-12: the p1db deck's first crossing, its kind, and the devices' range.

The design review's finding DR-12 (P1dB read past the supply) asks that ip1db_dbm be the first
input level at which the gain leaves +/-1 dB of its small-signal value, by compression or by
expansion, and that a level past the devices' voltage range is not a valid reading. Each test runs
benches/p1db.sp, its four include lines swapped (as in tests/test_dr6_attenuator.py) for a network
from tests/cases/ with no transistors, whose gain curve is known in closed form:

- p1db_tanh_in_range: x = 2a*tanh(v/a), compression; the deck prints p1db_kind = 1 and ip1db_dbm
  within 0.2 dB of the level where the Fourier fundamental of tanh falls 1 dB (computed here).
- p1db_sinh_in_range: x = 2a*sinh(v/a), expansion; p1db_kind = -1 and ip1db_dbm (and
  pin_exp1db_dbm) within 0.2 dB of the level where the fundamental of sinh rises 1 dB.
- p1db_tanh_d1_below_vss: the same limiter with d1 swinging below 0 V from -23 dBm; and
  p1db_tanh_d2_over_gate: d2's peak more than 1.98 V above g2 from -25 dBm. Both cross near
  -19 dBm, past the first out-of-range level: the deck prints p1db_kind and pin_range_dbm at that
  level, and no ip1db_dbm.

The gain is the deck's own, 2*V(rfout)/E with Pin = E^2/(8*50 ohm) (DR-6); for these networks
V(rfin) = E/2 exactly, so v = (E/2)*sin and the gain is the fundamental of x over 2*V(rfin).
"""

import re
from pathlib import Path

import numpy as np
import pytest

from test_dr6_attenuator import figure, run_deck

CASES = Path(__file__).resolve().parent / "cases"
P_REF_DBM = -50.0  # the deck's small-signal reference level


def case_subckt(name):
    path = CASES / name
    if not path.is_file():
        pytest.fail(f"{path}: test case missing")
    return path.read_text()


def a_lim(text, name):
    m = re.search(r"^\.param a_lim=([0-9.eE+-]+)\s*$", text, re.M)
    if not m:
        pytest.fail(f"{name}: no '.param a_lim=' line")
    return float(m.group(1))


def gain_db(pin_dbm, a, shape):
    """Gain 2*V(rfout)/E of x = 2a*shape(v/a) driven by v = (E/2)*sin: fundamental of shape."""
    e = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    x = e / (2 * a)
    th = np.linspace(0, 2 * np.pi, 8192, endpoint=False)
    b1 = 2 * np.mean(shape(x * np.sin(th)) * np.sin(th))
    return 20 * np.log10(b1 / x)


def crossing_dbm(a, shape, step_db):
    """Pin where the gain first leaves that at P_REF_DBM by step_db (bisection on a smooth curve)."""
    g0 = gain_db(P_REF_DBM, a, shape)
    lo, hi = P_REF_DBM, 10.0
    f = lambda p: (gain_db(p, a, shape) - g0) * np.sign(step_db) - abs(step_db)  # noqa: E731
    assert f(lo) < 0 < f(hi)
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) < 0 else (lo, mid)
    return (lo + hi) / 2


@pytest.mark.parametrize(
    "case, shape, kind",
    [("p1db_tanh_in_range.spice", np.tanh, 1), ("p1db_sinh_in_range.spice", np.sinh, -1)],
)
def test_first_crossing_and_its_kind(tmp_path, case, shape, kind):
    text = case_subckt(case)
    a = a_lim(text, case)
    want = crossing_dbm(a, shape, -1.0 if kind == 1 else 1.0)
    figs, log = run_deck(tmp_path, "p1db.sp", text)
    g_ss = figure(figs, "g_ss_db", case, log)
    got_kind = figure(figs, "p1db_kind", case, log)
    ip1db = figure(figs, "ip1db_dbm", case, log)
    other = "pin_cmp1db_dbm" if kind == 1 else "pin_exp1db_dbm"
    print(f"{case}: g_ss_db {g_ss:.4f}, p1db_kind {got_kind:g}, ip1db_dbm {ip1db:.3f}, closed form {want:.3f}")
    assert abs(g_ss - gain_db(P_REF_DBM, a, shape)) <= 0.05, f"{case}: g_ss_db {g_ss}"
    assert got_kind == kind, f"{case}: p1db_kind {got_kind}, expected {kind}"
    assert abs(ip1db - want) <= 0.2, f"{case}: ip1db_dbm {ip1db}, closed form {want:.3f}"
    assert figure(figs, other, case, log) == pytest.approx(ip1db), f"{case}: {other} is not ip1db_dbm"
    assert "pin_range_dbm" not in figs, f"{case}: a level in range was called out of range"


@pytest.mark.parametrize(
    "case, first_bad_dbm",
    [("p1db_tanh_d1_below_vss.spice", -23.0), ("p1db_tanh_d2_over_gate.spice", -25.0)],
)
def test_no_ip1db_past_the_devices_range(tmp_path, case, first_bad_dbm):
    text = case_subckt(case)
    figs, log = run_deck(tmp_path, "p1db.sp", text)
    print(f"{case}: " + ", ".join(f"{k} {v:g}" for k, v in sorted(figs.items()) if not k.startswith(("ic", "is"))))
    assert figure(figs, "p1db_kind", case, log) == 1, f"{case}: the limiter's crossing is compression"
    assert figure(figs, "pin_range_dbm", case, log) == first_bad_dbm, f"{case}: first level out of range"
    assert "ip1db_dbm" not in figs, f"{case}: ip1db_dbm {figs.get('ip1db_dbm')} printed past the devices' range"
    assert "pin_cmp1db_dbm" not in figs and "pin_exp1db_dbm" not in figs, f"{case}: a crossing printed past the range"
    assert "out of the devices' range" in log, f"{case}: the deck did not say why it printed no ip1db_dbm"
