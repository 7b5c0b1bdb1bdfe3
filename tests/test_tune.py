"""Tests of sizing/tune.py's reading of the netlists (the tuning itself is `make tune`): every
tuned passive is found and made a parameter, and a missing or foreign core netlist stops the
script with a message that names the file."""
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sizing import tune  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_schematic_cells_give_every_parameter():
    texts, order = tune.read_cells(None)
    cells, x0 = tune.parametrise(texts)
    assert sorted(x0) == sorted(p[0] for p in tune.PARAMS)
    for name, cell, *_ in tune.PARAMS:
        assert "{" + name in cells[cell]
    assert order[0] == "ind_q8" and order[-1] == "lna"


def test_missing_core_netlist_names_the_file(tmp_path):
    path = tmp_path / "absent_core.spice"
    with pytest.raises(tune.TuneError, match="absent_core.spice"):
        tune.read_cells(str(path))


def test_core_netlist_without_lna_core_names_the_file():
    path = os.path.join(CASES, "tune_not_a_core.spice")
    with pytest.raises(tune.TuneError, match="tune_not_a_core.spice"):
        tune.read_cells(path)


def test_core_netlist_missing_a_mim_is_refused():
    path = os.path.join(CASES, "tune_core_without_cd2.spice")
    texts, _order = tune.read_cells(path)
    with pytest.raises(tune.TuneError, match="d2 to out"):
        tune.parametrise(texts)
