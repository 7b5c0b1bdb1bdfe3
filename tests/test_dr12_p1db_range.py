import re
from pathlib import Path

import numpy as np
import pytest

from test_dr6_attenuator import figure, run_deck

CASES = Path(__file__).resolve().parent / "cases"
P_REF_DBM = -50.0
P_ALWAYS_DBM = -20.0
MAX_LEVELS = 10
BRACKET_DB = 0.5
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LEVEL = re.compile(rf"^level (\d+): pin_dbm ({NUM}) gain_db ({NUM}) .*in range ({NUM})\s*$")
BRACKET = re.compile(rf"between ({NUM}) and ({NUM}) dBm")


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


def v_rfin(pin_dbm):
    # these networks load the source with exactly 50 ohm, so V(rfin) = E/2
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10)) / 2


def gain_db(pin_dbm, a, shape):
    """Gain 2*V(rfout)/E of x = 2a*shape(v/a) driven by v = (E/2)*sin: fundamental of shape."""
    x = v_rfin(pin_dbm) / a
    th = np.linspace(0, 2 * np.pi, 8192, endpoint=False)
    b1 = 2 * np.mean(shape(x * np.sin(th)) * np.sin(th))
    return 20 * np.log10(b1 / x)


def crossing_dbm(a, shape, step_db):
    g0 = gain_db(P_REF_DBM, a, shape)
    lo, hi = P_REF_DBM, 10.0
    f = lambda p: (gain_db(p, a, shape) - g0) * np.sign(step_db) - abs(step_db)  # noqa: E731
    assert f(lo) < 0 < f(hi)
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) < 0 else (lo, mid)
    return (lo + hi) / 2


def levels(log, case):
    rows = []
    for line in log.splitlines():
        m = LEVEL.match(line.strip())
        if m:
            rows.append((float(m.group(2)), float(m.group(3)), float(m.group(4)) == 1))
        elif line.startswith("level "):
            pytest.fail(f"{case}: level line did not parse: {line!r}")
    if not rows:
        pytest.fail(f"{case}: no level lines\n{log[-3000:]}")
    return rows


def bracket(log, case):
    found = [tuple(map(float, m.groups())) for m in BRACKET.finditer(log)]
    if len(found) != 1:
        pytest.fail(f"{case}: expected one 'between A and B dBm' line, found {len(found)}")
    return found[0]


@pytest.mark.parametrize(
    "case, shape, kind",
    [
        ("p1db_tanh_in_range.spice", np.tanh, 1),
        ("p1db_sinh_in_range.spice", np.sinh, -1),
        ("p1db_tanh_early.spice", np.tanh, 1),
    ],
)
def test_first_crossing_and_its_kind(tmp_path, case, shape, kind):
    text = case_subckt(case)
    a = a_lim(text, case)
    want = crossing_dbm(a, shape, -1.0 if kind == 1 else 1.0)
    figs, log = run_deck(tmp_path, "p1db.sp", text)
    g_ss = figure(figs, "g_ss_db", case, log)
    got_kind = figure(figs, "p1db_kind", case, log)
    ip1db = figure(figs, "ip1db_dbm", case, log)
    run = levels(log, case)
    lo, hi = bracket(log, case)
    pins = [p for p, _, _ in run]
    print(f"{case}: g_ss_db {g_ss:.4f}, p1db_kind {got_kind:g}, ip1db_dbm {ip1db:.3f}, "
          f"closed form {want:.3f}, {len(run)} levels {pins}, bracket {lo:g} to {hi:g}")
    assert abs(g_ss - gain_db(P_REF_DBM, a, shape)) <= 0.05, f"{case}: g_ss_db {g_ss}"
    assert got_kind == kind, f"{case}: p1db_kind {got_kind}, expected {kind}"
    assert abs(ip1db - want) <= 0.05, f"{case}: ip1db_dbm {ip1db}, closed form {want:.3f}"
    other = "pin_cmp1db_dbm" if kind == 1 else "pin_exp1db_dbm"
    assert figure(figs, other, case, log) == pytest.approx(ip1db), f"{case}: {other} is not ip1db_dbm"
    assert "pin_range_dbm" not in figs, f"{case}: a level in range was called out of range"
    assert pins[0] == P_REF_DBM, f"{case}: the first level is not the reference"
    assert P_ALWAYS_DBM in pins, f"{case}: the sweep did not reach {P_ALWAYS_DBM} dBm"
    assert len(run) <= MAX_LEVELS, f"{case}: {len(run)} transients"
    assert figure(figs, "levels_run", case, log) == len(run)
    assert 0 < hi - lo <= BRACKET_DB + 1e-9 and lo <= want <= hi, f"{case}: bracket {lo} to {hi}"
    assert (lo, hi) == (max(p for p in pins if p < hi), min(p for p in pins if p > lo))


# out of range where V(rfin)'s peak exceeds: d1 = 1.0 + 50*v below 0 V, d2 = 1.6 + 60*v above g2 + 1.98 V
@pytest.mark.parametrize(
    "case, v_bad",
    [("p1db_tanh_d1_below_vss.spice", 1.0 / 50), ("p1db_tanh_d2_over_gate.spice", 0.98 / 60)],
)
def test_no_ip1db_past_the_devices_range(tmp_path, case, v_bad):
    text = case_subckt(case)
    figs, log = run_deck(tmp_path, "p1db.sp", text)
    run = levels(log, case)
    print(f"{case}: levels {[(p, ok) for p, _, ok in run]}, "
          + ", ".join(f"{k} {v:g}" for k, v in sorted(figs.items())))
    for pin, _, ok in run:
        if abs(20 * np.log10(v_rfin(pin) / v_bad)) > 0.1:
            assert ok == (v_rfin(pin) <= v_bad), f"{case}: level {pin} dBm in range {ok}"
    bad = min(p for p, _, ok in run if not ok)
    assert figure(figs, "p1db_kind", case, log) == 1, f"{case}: the limiter's crossing is compression"
    assert figure(figs, "pin_range_dbm", case, log) == bad, f"{case}: lowest level out of range"
    assert bad <= bracket(log, case)[1], f"{case}: the case must leave the range before the crossing"
    assert "ip1db_dbm" not in figs, f"{case}: ip1db_dbm {figs.get('ip1db_dbm')} printed past the devices' range"
    assert "pin_cmp1db_dbm" not in figs and "pin_exp1db_dbm" not in figs, f"{case}: a crossing printed past the range"
    assert "out of the devices' range" in log, f"{case}: the deck did not say why it printed no ip1db_dbm"


def test_supply_power_at_minus_20_dbm(tmp_path):
    # the limiter draws nothing from vdd; the supply feeds the 10 uA reference through Rir, the
    # two gate dividers (30 kohm each) and the two drain paths (1.001 Mohm each)
    case = "p1db_tanh_in_range.spice"
    figs, log = run_deck(tmp_path, "p1db.sp", case_subckt(case))
    want_mw = 1.8 * (10e-6 + 2 * 1.8 / 30e3 + 2 * 1.8 / 1.001e6) * 1e3
    got = figure(figs, "p_m20_mw", case, log)
    assert got == pytest.approx(want_mw, rel=0.005), f"{case}: p_m20_mw {got}, closed form {want_mw:.5f}"
    assert figure(figs, "m20_in_range", case, log) == 1, f"{case}: the -20 dBm level called out of range"
