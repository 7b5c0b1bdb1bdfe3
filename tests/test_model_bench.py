import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402
from test_dr12_p1db_range import crossing_dbm, gain_db  # noqa: E402
from test_dr6_attenuator import run_deck  # noqa: E402

CASES = ROOT / "tests" / "cases"
AMAM_DECK = ROOT / "model" / "decks" / "amam.sp"
Z0 = 50.0


def y_to_s(y, z0=Z0):
    eye = np.eye(2)
    return (eye - z0 * y) @ np.linalg.inv(eye + z0 * y)


def shunt(y, port, ysh):
    out = y.copy()
    out[port, port] += ysh
    return out


def random_twoport(rng):
    g = rng.uniform(1e-3, 2e-2, size=(2, 2)) + 1j * rng.uniform(-2e-2, 2e-2, size=(2, 2))
    g[0, 1] *= 0.1  # small reverse transmission, as an amplifier stage's
    g[1, 0] *= -5  # gain
    return g


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5])
def test_compose_equals_nodal_chain(seed):
    rng = np.random.default_rng(seed)
    ya, yb, yc = (random_twoport(rng) for _ in range(3))
    gl = 1 / Z0
    # the measurements as the decks make them
    yc_in = yc[0, 0] - yc[0, 1] * yc[1, 0] / (yc[1, 1] + gl)
    yb_out = yb[1, 1] - yb[1, 0] * yb[0, 1] / (yb[0, 0] + gl)
    sa = y_to_s(ya)
    sb = y_to_s(shunt(yb, 1, yc_in))
    sc = y_to_s(shunt(yc, 0, yb_out))
    s21, _ = bench.compose(sa, sb, sc)
    # the chain by nodal analysis: nodes rfin, d1 (= x), d2, rfout; E = 1 behind 50 ohm
    y = np.zeros((4, 4), dtype=complex)
    for blk, (i, j) in ((ya, (0, 1)), (yb, (1, 2)), (yc, (2, 3))):
        idx = [i, j]
        for r in range(2):
            for c in range(2):
                y[idx[r], idx[c]] += blk[r, c]
    y[0, 0] += gl
    y[3, 3] += gl
    v = np.linalg.solve(y, np.array([gl, 0, 0, 0], dtype=complex))
    assert abs(s21 - 2 * v[3]) < 1e-9 * abs(2 * v[3])


def test_lna_cut_moves_rg2():
    text = bench.lna_cut((ROOT / "cells" / "lna.spice").read_text())
    assert ".subckt lna_cut rfin rfout iref en vdd vss d1 x d2" in text
    rg2 = [l for l in text.splitlines() if l.split() and l.split()[0].upper() == "RG2"]
    assert len(rg2) == 1 and rg2[0].split()[1:3] == ["x", "i2"]
    assert not re.search(r"^RG2\s+d1", text, re.M)


@pytest.mark.parametrize("edit, words", [
    (lambda t: re.sub(r"^RG2 .*$", "", t, flags=re.M), "0 RG2 lines"),
    (lambda t: re.sub(r"^(RG2 .*)$", r"\1\n\1", t, flags=re.M), "2 RG2 lines"),
    (lambda t: t.replace(".subckt lna rfin rfout", ".subckt lna rfout rfin"), "ports"),
])
def test_lna_cut_bad_netlist_names_file(edit, words):
    text = edit((ROOT / "cells" / "lna.spice").read_text())
    with pytest.raises(bench.BenchError) as err:
        bench.lna_cut(text, source="tests/cases/nokit_lna.spice")
    assert "tests/cases/nokit_lna.spice" in str(err.value) and words in str(err.value)


def test_assemble_drops_core_include(tmp_path):
    text = bench.assemble(ROOT / "benches" / "noise.sp", "/h/header.spice", "/h/cells.spice")
    lines = text.splitlines()
    assert lines[1] == ".include /h/header.spice" and lines[2] == ".include /h/cells.spice"
    assert ".include cells/lna_core.spice" not in text
    assert f".include {ROOT / 'cells' / 'lna.spice'}" in text
    deck = tmp_path / "nocore.sp"
    deck.write_text("* title\n.include cells/lna.spice\n.end\n")
    with pytest.raises(bench.BenchError, match="nocore.sp"):
        bench.assemble(deck, "/h/header.spice", "/h/cells.spice")
    with pytest.raises(bench.BenchError, match="missing.sp"):
        bench.assemble(tmp_path / "missing.sp", "/h/header.spice", "/h/cells.spice")


def amam_log(edits=None):
    text = (CASES / "model_amam_levels.log").read_text()
    for old, new in (edits or {}).items():
        assert old in text, old
        text = text.replace(old, new)
    return text


def test_levels_rows_and_crossing():
    levels = bench.levels(amam_log(), "case")
    assert [p for p, _, _ in levels] == [-50, -30, -26, -23, -20]
    assert bench.amam_rows(levels, "case") == [(-50, 10.0), (-30, 10.2), (-26, 10.6), (-23, 11.2)]
    pin, kind = bench.crossing(levels, "case")
    assert kind == -1 and pin == pytest.approx(-24.0, abs=1e-12)


def test_crossing_by_compression():
    text = amam_log({"gain_db 10.6;": "gain_db 9.5;", "gain_db 11.2;": "gain_db 8.5;"})
    pin, kind = bench.crossing(bench.levels(text, "case"), "case")
    assert kind == 1 and pin == pytest.approx(-24.5, abs=1e-12)


def test_crossing_past_the_range_stops():
    text = amam_log({"0.61 V; in range 1\nlevel 3": "0.61 V; in range 0\nlevel 3"})
    with pytest.raises(bench.BenchError, match="-26 dBm is out of the devices' range"):
        bench.crossing(bench.levels(text, "case"), "case")


def test_no_crossing_stops():
    text = amam_log({"gain_db 11.2;": "gain_db 10.8;", "gain_db 11.9;": "gain_db 10.9;"})
    text = text.replace("in range 0", "in range 1")
    with pytest.raises(bench.BenchError, match="stays within 1 dB"):
        bench.crossing(bench.levels(text, "case"), "case")


@pytest.mark.parametrize("edits, words", [
    ({"gain_db 10.6;": "gain_db ten;"}, "did not parse"),
    ({"gain_db 10.6;": "gain_db -999;"}, "transient failed"),
    ({"pin_dbm -50 ": "pin_dbm -40 "}, "not the -50 dBm reference"),
    ({"pin_dbm -26 ": "pin_dbm -32 "}, "not in rising order"),
])
def test_garbled_levels_stop(edits, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.crossing(bench.levels(amam_log(edits), "case"), "case")


def test_levels_missing_stop():
    with pytest.raises(bench.BenchError, match="fewer than two levels"):
        bench.levels("levels_run = 0\n", "case")


@pytest.mark.parametrize("pick, want", [(min, 7.5), (max, 8.0)])
@pytest.mark.parametrize("order", [("icarus", "verilator"), ("verilator", "icarus")])
def test_worst_of_both_simulators(pick, want, order):
    values = dict(zip(order, (8.0, 7.5)))
    figs = {f"gain_db_{sim}": values[sim] for sim in order}
    assert bench.worst(figs, "gain_db", pick) == want


def test_worst_missing_simulator_stops():
    with pytest.raises(bench.BenchError, match="gain_db_verilator"):
        bench.worst({"gain_db_icarus": 8.0}, "gain_db", min)


@pytest.mark.parametrize("case, shape, kind", [
    ("p1db_tanh_in_range.spice", np.tanh, 1),
    ("p1db_sinh_in_range.spice", np.sinh, -1),
])
def test_amam_deck_on_closed_form_networks(tmp_path, case, shape, kind):
    text = (CASES / case).read_text()
    a = float(re.search(r"^\.param a_lim=(\S+)$", text, re.M).group(1))
    _, log = run_deck(tmp_path, AMAM_DECK, text)
    levels = bench.levels(log, case)
    pin, got_kind = bench.crossing(levels, case)
    want = [(p, gain_db(p, a, shape), True) for p, _, _ in levels]
    pin_want, _ = bench.crossing(want, "closed form")
    exact = crossing_dbm(a, shape, -1.0 if kind == 1 else 1.0)
    print(f"{case}: levels {[p for p, _, _ in levels]}, crossing {pin:.3f} dBm, "
          f"from the closed form at those levels {pin_want:.3f}, exact {exact:.3f}")
    assert got_kind == kind
    assert abs(pin - pin_want) <= 0.02
    assert abs(pin - exact) <= 0.2
    assert all(abs(g - gain_db(p, a, shape)) <= 0.02 for p, g, _ in levels)
    assert len(levels) <= 7 and abs(levels[-1][1] - levels[0][1]) >= 1
