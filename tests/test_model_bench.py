"""The model bench's own arithmetic and reading (model/bench.py), without ngspice.

- compose(): three random active two-ports (A, then B, then C into a 50 ohm load) are measured the
  way the block decks measure them (B with C and its load on its port 2; C with B's output, its
  input in 50 ohm, on its port 1; A with nothing past its port 2) and composed; the result must
  equal the chain's S21 solved directly by nodal analysis.
- lna_cut(): cells/lna.spice gives a subcircuit with RG2 moved from d1 to x; a netlist without RG2,
  or with two, or with other ports, stops with a message naming the file.
- assemble(): the core's include is dropped and the others made absolute; a deck without it stops.
- p1db_levels() and amam_rows(): the p1db deck's level lines (tests/cases/model_p1db_levels.log, a
  hand-written log in that deck's format) give the AM-AM table up to the first level outside the
  devices' range; an unparsed level line stops the bench.
"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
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


def test_p1db_levels_and_amam_rows():
    log = (CASES / "model_p1db_levels.log").read_text()
    levels = bench.p1db_levels(log, "case")
    assert len(levels) == 6
    rows = bench.amam_rows(levels, "case")
    # the fifth level is out of the devices' range: the table stops before it
    assert [p for p, _ in rows] == [-50.0, -40.0, -34.0, -30.0]
    assert rows[1][1] == pytest.approx(10.61)


def test_p1db_unparsed_level_line_stops():
    log = (CASES / "model_p1db_levels.log").read_text().replace("gain_db 10.61", "gain_db ten")
    with pytest.raises(bench.BenchError, match="did not parse"):
        bench.p1db_levels(log, "case")
