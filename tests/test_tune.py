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


# ceiling on S21 at ff_cold (DR-40)

def test_variant_ceiling_holds_the_gain_at_ff_cold_and_the_cascade_has_none():
    assert tune.S21_FF_COLD_MAX["lna"] is None
    assert 15.0 <= tune.S21_FF_COLD_MAX["lna_cr"] <= 15.5
    assert set(tune.S21_FF_COLD_MAX) == set(tune.TOPS)


def test_candidate_past_the_ceiling_is_refused_and_under_it_is_not():
    x = [1.0] * len(tune.PARAMS)
    figs = _figs(3.5, 14.0, 10.0)
    figs["ff_cold"]["s21_db"] = 15.8
    refused = tune.cost(figs, x, s21_ff_cold_max=15.3)
    assert refused > tune.REFUSED
    assert "s21_db over its ceiling of 15.3 dB" in tune.misses(figs["ff_cold"], "ff_cold", 15.3)

    # the same candidate under a higher ceiling, and without one
    assert tune.cost(figs, x, s21_ff_cold_max=16.0) == pytest.approx(3.0)
    assert tune.cost(figs, x) == pytest.approx(3.0)
    assert tune.misses(figs["ff_cold"], "ff_cold", 16.0) == []

    # the ceiling is judged at ff_cold alone
    assert tune.misses(figs["ff_cold"], "tt", 15.3) == []


def test_refused_costs_more_than_any_candidate_under_the_ceiling():
    x = [1.0] * len(tune.PARAMS)
    bad = _figs(3.5, 14.0, 10.0)
    for f in bad.values():
        f["s11_band_db"] = 1e7
    assert tune.cost(bad, x) > tune.REFUSED
    assert tune.cost(bad, x, s21_ff_cold_max=15.3) <= tune.REFUSED
    past = _figs(3.5, 14.0, 10.0)
    past["ff_cold"]["s21_db"] = 15.31
    assert tune.cost(past, x, s21_ff_cold_max=15.3) > tune.cost(bad, x, s21_ff_cold_max=15.3)

    # further past costs more, so a search is led back toward the ceiling
    further = _figs(3.5, 14.0, 10.0)
    further["ff_cold"]["s21_db"] = 16.0
    assert tune.cost(further, x, s21_ff_cold_max=15.3) > tune.cost(past, x, s21_ff_cold_max=15.3)


def _synthetic(monkeypatch, by_marker):
    # figures chosen by each candidate's first value, no ngspice
    def evaluate(folder, cells, order, cands, corner="tt", tag="batch", top="lna"):
        return [dict(by_marker[x[0]][corner]) for x in cands]
    monkeypatch.setattr(tune, "evaluate", evaluate)


@pytest.mark.parametrize("first", ["past", "under"])
def test_evaluator_never_keeps_a_refused_candidate(monkeypatch, tmp_path, first):
    # the refused one has the lower NF, so only its ceiling can rank it last
    past = _figs(3.5, 14.0, 10.0)
    past["ff_cold"]["s21_db"] = 16.0
    past["tt"]["nf_db"] = 2.0
    under = _figs(3.5, 14.0, 10.0)
    under["ff_cold"]["s21_db"] = 15.0
    _synthetic(monkeypatch, {1.0: past, 2.0: under})
    n = len(tune.PARAMS)
    cands = {"past": [1.0] * n, "under": [2.0] * n}
    order = [first, "under" if first == "past" else "past"]
    ev = tune.Evaluator(str(tmp_path), {}, [], 2, s21_ff_cold_max=15.3)
    costs = ev.many([cands[k] for k in order])
    assert ev.best[1][0] == 2.0
    assert costs[order.index("past")] > tune.REFUSED > costs[order.index("under")]

    # without a ceiling the lower NF wins
    ev = tune.Evaluator(str(tmp_path), {}, [], 2)
    ev.many([cands[k] for k in order])
    assert ev.best[1][0] == 1.0


def test_ceiling_without_ff_cold_among_the_corners_stops(monkeypatch):
    figs = {"tt": _figs(3.5, 14.0, 10.0)["tt"]}
    monkeypatch.setattr(kit, "SPEC_CORNERS", {"tt": kit.SPEC_CORNERS["tt"]})
    with pytest.raises(tune.TuneError, match="ff_cold"):
        tune.cost(figs, [1.0] * len(tune.PARAMS), s21_ff_cold_max=15.3)


def test_a_garbled_ceiling_stops_the_tuner():
    with pytest.raises(SystemExit):
        tune.main(["--top", "lna_cr", "--s21-ff-cold-max", "high"])


# cd1's bound on the extracted core (DR-36)

def test_cd1_bound_counts_the_g2_i2_parasitic():
    path = os.path.join(CASES, "tune_cr_core_parasitic.spice")
    texts, _order = tune.read_cells(path, top="lna_cr")
    tune.parametrise(texts, top="lna_cr")
    bound, para = tune.core_bounds("lna_cr", texts["core"], path)

    # 120 fF and 15 fF between g2 and i2 in either order, not the 40 fF to vss
    assert para == {"a_cd1": pytest.approx(135e-15)}
    lo, hi = bound["a_cd1"]
    total = tune.mim_cap(tune.BOUNDS["lna_cr"]["a_cd1"][1])
    assert total == pytest.approx(1.368e-12, rel=1e-3)
    assert tune.mim_cap(hi) + 135e-15 <= total
    assert tune.mim_cap(hi + 0.1) + 135e-15 > total
    assert lo == tune.BOUNDS["lna_cr"]["a_cd1"][0]
    assert hi == pytest.approx(24.6)
    notes = tune.bound_notes("lna_cr", bound, para, path)
    assert len(notes) == 1 and "135.0 fF" in notes[0] and "24.6 um" in notes[0]

    # the schematic and the cascade keep their bounds
    assert tune.core_bounds("lna_cr")[0]["a_cd1"] == tune.BOUNDS["lna_cr"]["a_cd1"]
    assert tune.core_bounds("lna", texts["core"], path) == (
        {p[0]: (p[5], p[6]) for p in tune.PARAMS}, {})


def test_core_without_g2_names_the_file():
    path = os.path.join(CASES, "tune_cr_core_without_g2.spice")
    texts, _order = tune.read_cells(path, top="lna_cr")
    with pytest.raises(tune.TuneError, match="tune_cr_core_without_g2.spice: no net g2"):
        tune.core_bounds("lna_cr", texts["core"], path)


def test_unread_capacitor_value_names_the_line(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt lna_cr_core i2 vss\nC1 g2 i2 lots\nR1 g2 vss 1k\n.ends lna_cr_core\n")
    with pytest.raises(tune.TuneError, match=r"core.spice:2: capacitor value not read"):
        tune.parasitic_between(path.read_text(), str(path), "g2", "i2")


def test_parasitic_that_leaves_no_room_stops(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt lna_cr_core i2 vss\nC1 g2 i2 1.3p\nR1 g2 vss 1k\n.ends lna_cr_core\n")
    with pytest.raises(tune.TuneError, match="under its lower bound"):
        tune.core_bounds("lna_cr", path.read_text(), str(path))


# p1db on a run's values before they land (DR-40)

DECK = ("* p1db\n.include cells/ind_q8.spice\n.include cells/lna_cr_core.spice\n"
        ".include cells/lna_cr.spice\nXdut rfin rfout iref en vdd 0 lna_cr\n.end\n")


def _run_folder(tmp_path, values):
    texts, order = tune.read_cells(None, top="lna_cr")
    cells, x0 = tune.parametrise(texts, top="lna_cr")
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text("* header\n" + "\n".join(cells[c] for c in order))
    x = [values.get(p[0], x0[p[0]]) for p in tune.PARAMS]
    tune.write_result(str(run / "result.txt"), "lna_cr", "schematic", x)
    deck = tmp_path / "p1db.sp"
    deck.write_text(DECK)
    return run, deck


def test_apply_writes_the_run_values_into_a_copy_of_the_cells(tmp_path):
    run, deck = _run_folder(tmp_path, {"lg1": 7.0, "a_cd1": 24.5})
    out = tmp_path / "out"
    config = tune.apply_run(str(run), str(deck), str(out))
    top = (out / "cells" / "lna_cr.spice").read_text()
    assert re.search(r"^XLG1 .* l=7n$", top, re.M)
    stage2 = (out / "cells" / "lna_cr_stage2.spice").read_text()
    assert re.search(r"^XCD1 g2 i2 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5$", stage2, re.M)
    assert "{" not in top + stage2
    text = (out / "p1db.sp").read_text()
    assert text.startswith("* p1db\n")
    for c in ("ind_q8", "lna_cr_core", "lna_cr"):
        assert f".include {out}/cells/{c}.spice\n" in text
    assert ".include cells/" not in text
    toml = open(config).read()
    assert 'include = "signoff/nestmatch_lna.limits.toml"' in toml
    assert f'schematic = "{out}/cells/{{cell}}.spice"' in toml
    assert '"lna_cr_stage2"' in toml and '"lna_cr_core"' not in toml
    assert f'deck = "{out}/p1db.sp"' in toml


def test_apply_on_an_extracted_core_lists_the_core_as_its_leaf(tmp_path):
    path = os.path.join(CASES, "tune_cr_core_parasitic.spice")
    texts, order = tune.read_cells(path, top="lna_cr")
    cells, x0 = tune.parametrise(texts, top="lna_cr")
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text("\n".join(cells[c] for c in order))
    x = [24.5 if p[0] == "a_cd1" else x0[p[0]] for p in tune.PARAMS]
    tune.write_result(str(run / "result.txt"), "lna_cr", path, x)
    deck = tmp_path / "p1db.sp"
    deck.write_text(DECK)
    out = tmp_path / "out"
    toml = open(tune.apply_run(str(run), str(deck), str(out))).read()
    assert 'cells = ["lna_cr_core"]' in toml
    core = (out / "cells" / "lna_cr_core.spice").read_text()
    assert "X3 g2 i2 sky130_fd_pr__cap_mim_m3_1 l=24.5 w=24.5\n" in core
    assert "Cw0 g2 i2 1.2e-13\n" in core


def test_apply_refuses_a_garbled_result(tmp_path):
    run, deck = _run_folder(tmp_path, {})
    text = re.sub(r"(?m)^a_cd1 = .*$", "a_cd1 = wide", (run / "result.txt").read_text())
    (run / "result.txt").write_text(text)
    with pytest.raises(tune.TuneError, match="result.txt: a_cd1 is not a number"):
        tune.apply_run(str(run), str(deck), str(tmp_path / "out"))
    (run / "result.txt").write_text(text.replace("a_cd1 = wide\n", ""))
    with pytest.raises(tune.TuneError, match="result.txt: missing a_cd1"):
        tune.apply_run(str(run), str(deck), str(tmp_path / "out"))


def test_apply_without_a_run_or_deck_names_it(tmp_path):
    with pytest.raises(tune.TuneError, match="nowhere/result.txt: missing"):
        tune.apply_run(str(tmp_path / "nowhere"), "deck.sp", str(tmp_path / "out"))
    run, _deck = _run_folder(tmp_path, {})
    with pytest.raises(tune.TuneError, match="absent.sp: missing"):
        tune.apply_run(str(run), str(tmp_path / "absent.sp"), str(tmp_path / "out"))
    other = tmp_path / "other.sp"
    other.write_text("* p1db\n.include cells/lna.spice\n")
    with pytest.raises(tune.TuneError, match="other.sp: no '.include cells/lna_cr_core.spice'"):
        tune.apply_run(str(run), str(other), str(tmp_path / "out"))
