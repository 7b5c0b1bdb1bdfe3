import os
import re
import stat
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sizing import kit, spice, tune  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
MODE_LINE = "Note: Compatibility modes selected: hs a"
TINY = "R1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"@@ op\"\nprint v(a)\n.endc\n.end\n"


def _schematic_chain():
    texts, order = tune.read_cells(None)
    cells, x0 = tune.parametrise(texts)
    return cells, order, [x0[p[0]] for p in tune.PARAMS]


def _no_mode(text):
    return "".join(l for l in text.splitlines(True) if "ngbehavior" not in l)


# parametrising the cells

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


# tops (DR-30)

def test_unknown_top_is_refused(capsys):
    with pytest.raises(SystemExit):
        tune.main(["--top", "lna_x", "--check-only"])
    assert "unknown top 'lna_x'" in capsys.readouterr().err
    with pytest.raises(tune.TuneError, match="unknown top 'lna_x'"):
        tune.read_cells(None, top="lna_x")


def test_variant_cells_give_every_parameter():
    texts, order = tune.read_cells(None, top="lna_cr")
    cells, x0 = tune.parametrise(texts, top="lna_cr")
    assert sorted(x0) == sorted(p[0] for p in tune.PARAMS)
    for name, cell, *_ in tune.PARAMS:
        assert "{" + name in cells[tune.cell_of("lna_cr", cell)]
    assert order[-2:] == ["lna_cr_core", "lna_cr"]
    assert "lna_core" not in order and "lna" not in order


def test_deck_instantiates_the_top_asked():
    texts, order = tune.read_cells(None, top="lna_cr")
    cells, x0 = tune.parametrise(texts, top="lna_cr")
    x = [x0[p[0]] for p in tune.PARAMS]
    for fixture in (tune.FIXTURE_SP, tune.FIXTURE_NOISE):
        deck = tune._deck(cells, order, fixture, tune.SP_BODY, [x], "tt", top="lna_cr")
        assert "Xdut rfin rfout iref en vdd 0 lna_cr\n" in deck
        assert not re.search(r"^Xdut .* lna$", deck, re.M)


def test_variant_without_its_extracted_core_names_the_file(tmp_path):
    with pytest.raises(tune.TuneError, match="lna_cr_core.spice.*--schematic"):
        tune.read_cells(str(tmp_path / "lna_cr_core.spice"), top="lna_cr")


# runs at once (DR-24)

def test_two_corners_at_once_each_run_shows_the_mode(tmp_path, monkeypatch):
    # two workers and one candidate: tt and ss_hot run side by side in worker w0
    monkeypatch.setattr(kit, "SPEC_CORNERS",
                        {c: kit.SPEC_CORNERS[c] for c in ("tt", "ss_hot")})
    cells, order, x0 = _schematic_chain()
    ev = tune.Evaluator(str(tmp_path), cells, order, 2)
    ev.many([x0])
    figs = ev.best[2]
    assert figs is not None
    assert all(figs[c] is not None for c in ("tt", "ss_hot"))

    runs = sorted(os.listdir(tmp_path / "w0"))
    assert runs == ["ss_hot_b1_noise", "ss_hot_b1_sp", "tt_b1_noise", "tt_b1_sp"]
    for run in runs:
        folder = tmp_path / "w0" / run
        assert sorted(os.listdir(folder)) == sorted([".spiceinit", run + ".sp", run + ".log"])
        assert (folder / ".spiceinit").read_text() == kit.SPICEINIT
        log = (folder / (run + ".log")).read_text().splitlines()
        assert MODE_LINE in [l.strip() for l in log], f"{run}: no compatibility mode in its log"


def test_tuner_stops_on_a_run_without_the_mode(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "SPEC_CORNERS", {"tt": kit.SPEC_CORNERS["tt"]})
    monkeypatch.setattr(kit, "SPICEINIT", _no_mode(kit.SPICEINIT))
    cells, order, x0 = _schematic_chain()
    ev = tune.Evaluator(str(tmp_path), cells, order, 1)
    with pytest.raises(spice.SettingsError, match="tt_b1_sp.*compatibility mode"):
        ev.many([x0])


# rejected runs

def test_log_without_the_mode_is_rejected_naming_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "SPICEINIT", _no_mode(kit.SPICEINIT))
    with pytest.raises(spice.SettingsError, match="nomode.*compatibility mode"):
        spice.run_deck(str(tmp_path), "nomode", TINY)
    log = (tmp_path / "nomode" / "nomode.log").read_text()
    assert "No compatibility mode selected" in log


def test_garbled_log_is_rejected_naming_the_run(tmp_path, monkeypatch):
    fake = tmp_path / "not_ngspice"
    fake.write_text("#!/bin/sh\necho '@@ op'\necho 'v(a) = 1'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setattr(spice, "NGSPICE", str(fake))
    with pytest.raises(spice.SettingsError, match="garbled.*compatibility mode"):
        spice.run_deck(str(tmp_path), "garbled", TINY)


def test_folder_with_other_settings_is_refused(tmp_path):
    # an empty .spiceinit, as a rewrite caught half way leaves it
    (tmp_path / "stale").mkdir()
    (tmp_path / "stale" / ".spiceinit").write_text("")
    with pytest.raises(spice.SettingsError, match="stale"):
        spice.run_deck(str(tmp_path), "stale", TINY)


def test_folder_in_use_is_refused(tmp_path):
    folder = spice.run_folder(str(tmp_path), "busy")
    open(os.path.join(folder, "run.lock"), "w").close()
    with pytest.raises(spice.SettingsError, match="busy.*in use"):
        spice.run_deck(str(tmp_path), "busy", TINY)


def test_run_with_the_mode_is_read(tmp_path):
    res = spice.run_deck(str(tmp_path), "tiny", TINY)
    assert spice.need(res, "op", ["v(a)"], "tiny") == [pytest.approx(1.0)]
    assert not os.path.exists(tmp_path / "tiny" / "run.lock")


def _figs(av1, s21_tt, s21_ss_hot):
    f = {"s21_db": 12.0, "s11_band_db": -20.0, "s22_band_db": -20.0, "s21_ripple_db": 0.1,
         "f_peak_ghz": 2.44, "bw_ghz": 0.5, "k_min": 2.0, "delta_max": 0.99, "av1": av1, "nf_db": 3.0,
         "nf_excess_db": 0.05}
    figs = {c: dict(f) for c in kit.SPEC_CORNERS}
    figs["tt"]["s21_db"] = s21_tt
    figs["ss_hot"]["s21_db"] = s21_ss_hot
    return figs


def test_cost_bounds_av1_and_s21_as_asked():
    x = [1.0] * len(tune.PARAMS)
    base = tune.cost(_figs(3.5, 14.0, 10.0), x)
    assert base == pytest.approx(3.0), "no penalty expected under the default bounds"
    # av1 0.5 over a bound of 3.0 at each of the four corners costs 4 per unit
    assert tune.cost(_figs(3.5, 14.0, 10.0), x, av1_max=3.0) == pytest.approx(3.0 + 4 * 0.5 * 4)
    # 1 dB under each S21 target costs 2 per dB, at tt and at ss_hot apart
    assert tune.cost(_figs(3.5, 12.0, 10.0), x, s21_tt=13.0) == pytest.approx(3.0 + 2.0)
    assert tune.cost(_figs(3.5, 14.0, 8.5), x, s21_ss_hot=9.5) == pytest.approx(3.0 + 2.0)
    assert tune.cost(_figs(3.5, 14.0, 10.0), x, s21_tt=15.0, s21_ss_hot=9.0) == pytest.approx(3.0 + 2.0)


def test_cost_holds_nf_excess_at_every_corner():
    x = [1.0] * len(tune.PARAMS)
    figs = _figs(3.5, 14.0, 10.0)
    figs["tt"]["nf_excess_db"] = 0.18
    figs["ff_cold"]["nf_excess_db"] = 0.25
    # 10 per dB over 0.08 at tt and over 0.15 elsewhere
    assert tune.cost(figs, x) == pytest.approx(3.0 + 10 * 0.10 + 10 * 0.10)
    assert tune.cost(figs, x, excess_tt=0.2, excess_max=0.3) == pytest.approx(3.0)


def test_a_garbled_bound_stops_the_tuner():
    with pytest.raises(SystemExit):
        tune.main(["--av1-max", "x"])


def test_variant_bounds_cd1_below_the_mid_node_ringing():
    assert tune.BOUNDS["lna_cr"]["a_cd1"][1] <= 26.0
    assert set(tune.BOUNDS) == set(tune.TOPS)
