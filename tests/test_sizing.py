import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sizing import kit, rf, run, spice, sweep  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def _pi_attenuator(loss_db, z0=50.0):
    k = 10 ** (loss_db / 20)
    rsh = z0 * (k + 1) / (k - 1)
    rse = z0 * (k * k - 1) / (2 * k)
    return f"R1 g 0 {rsh:.10g}\nR2 g d {rse:.10g}\nR3 d 0 {rsh:.10g}\n"


def _attenuator_fit(tmp_path, loss_db, temp_c):
    zs = rf.source_points(50.0, sweep.N_SRC)
    body = sweep.noise_body(_pi_attenuator(loss_db), [zs], temp_c=temp_c)
    res = spice.run_deck(str(tmp_path), "att_noise", body, temp_c=temp_c)
    return sweep.fit_from_noise(res, "att_noise", 0, zs)


def test_matched_attenuator_at_290k_has_nf_equal_to_its_loss(tmp_path):
    # the attenuator itself at 290 K (16.85 C): F = L exactly, Zopt = 50 ohm
    fit = _attenuator_fit(tmp_path, 3.0, 290 - 273.15)
    assert rf.db(fit["fmin"]) == pytest.approx(3.0, abs=0.01)
    assert 1 / fit["yopt"] == pytest.approx(50.0, abs=0.5)


def test_matched_attenuator_at_27c_against_a_290k_source(tmp_path):
    # a lossy two-port at T: F = 1 + (L - 1)*T/290 with the source held at 290 K
    fit = _attenuator_fit(tmp_path, 3.0, 27.0)
    want = 1 + (10 ** 0.3 - 1) * (27 + 273.15) / 290
    assert fit["fmin"] == pytest.approx(want, rel=2e-3)


def test_attenuator_gain_through_touchstone(tmp_path):
    body = "Cb1 p1 g 1\nCb2 p2 d 1\nRb1 g 0 1e9\nRb2 d 0 1e9\n" + _pi_attenuator(3.0)
    body += sweep.SP_PORTS + (f".control\nsp lin 1 {kit.F0:g} {kit.F0:g}\necho \"@@ sp\"\n"
                              "print S_1_1 S_1_2 S_2_1 S_2_2\n.endc\n.end\n")
    res = spice.run_deck(str(tmp_path), "att_sp", body)
    s = np.array(spice.need(res, "sp", ["s_1_1", "s_1_2", "s_2_1", "s_2_2"], "att_sp"),
                 dtype=complex).reshape(2, 2)
    path = tmp_path / "att.s2p"
    rf.write_s2p(str(path), [kit.F0], s[None])
    g, k, kind = rf.gmax(rf.read_s2p(str(path)).s[0])
    assert kind == "MAG" and k > 1
    assert rf.db(g) == pytest.approx(-3.0, abs=0.01)


def test_noise_measure_depends_on_the_order_of_nfmin_and_gain():
    a = rf.noise_measure(2.0, 10.0)
    b = rf.noise_measure(10.0, 2.0)
    assert a != pytest.approx(b, rel=1e-3)
    assert a == pytest.approx((10 ** 0.2 - 1) / (1 - 10 ** -1.0))


def test_noise_measure_needs_gain():
    with pytest.raises(ValueError):
        rf.noise_measure(1.0, -1.0)


def test_noise_fit_recovers_known_parameters():
    zs = rf.source_points(12 + 300j)
    yopt = 1 / (15 + 320j)
    f = rf.f_from_params([1 / z for z in zs], 1.2, 80.0, yopt)
    fit = rf.fit_noise_params([1 / z for z in zs], f)
    assert fit["fmin"] == pytest.approx(1.2, rel=1e-6)
    assert fit["rn"] == pytest.approx(80.0, rel=1e-6)
    assert fit["yopt"] == pytest.approx(yopt, rel=1e-6)


def test_friis_and_nf_from_params():
    assert rf.friis([(2.0, 10.0), (3.0, 10.0)]) == pytest.approx(2.2)
    assert rf.nf_db_from_params(50, 1.0, 10.0, 50) == pytest.approx(1.0)


def test_missing_touchstone_file_names_the_file(tmp_path):
    path = tmp_path / "absent.s2p"
    with pytest.raises(rf.TouchstoneError, match="absent.s2p"):
        rf.read_s2p(str(path))


def test_garbled_touchstone_file_names_the_file():
    # tests/cases/garbled.s2p: a data line with a non-number ("zz") in place of S11's angle
    path = os.path.join(CASES, "garbled.s2p")
    assert os.path.isfile(path), f"{path}: test case missing"
    with pytest.raises(rf.TouchstoneError, match="garbled.s2p"):
        rf.read_s2p(path)


def test_empty_touchstone_file_names_the_file():
    # tests/cases/empty.s2p: zero bytes
    path = os.path.join(CASES, "empty.s2p")
    assert os.path.isfile(path) and os.path.getsize(path) == 0, f"{path}: test case missing or not empty"
    with pytest.raises(rf.TouchstoneError, match="empty.s2p"):
        rf.read_s2p(path)


def test_unknown_corner_is_named():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.header("nokit")


def test_missing_kit_is_named(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.header()


def test_failed_simulation_names_the_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="broken"):
        spice.run_deck(str(tmp_path), "broken", "R1 a 0 1\nXbad a b nosuchsubckt\n"
                       ".control\nop\n.endc\n.end\n")


def test_m_rises_with_finger_width_at_fixed_total_width(tmp_path):
    # DR-4: same total width (80 um), same current (360 uA, 4.5 uA/um), 2 um and 4 um fingers
    # with RG's estimate, M is larger for 4 um fingers; with RG = 0 the two stay within 10 %,
    # so the rise is RG's
    i = 360e-6
    ms, ms0 = {}, {}
    for wf, nf in ((2, 40), (4, 20)):
        vg = sweep.dc_bias(str(tmp_path / f"dc{wf}"), wf, [nf], [(nf, i)])[(nf, i)]
        (row,) = sweep.device_points(str(tmp_path / f"d{wf}"), wf, nf, [(vg, "test")])
        assert row["id"] == pytest.approx(i, rel=1e-3)
        assert row["rg"] == pytest.approx(kit.rg_estimate(wf, nf))
        ms[wf] = row["m"]
        (row0,) = sweep.device_points(str(tmp_path / f"z{wf}"), wf, nf, [(vg, "test")], rg=0.0)
        ms0[wf] = row0["m"]
    assert ms[4] > ms[2] * 1.1
    assert ms0[4] == pytest.approx(ms0[2], rel=0.1)


def test_unknown_top_is_refused(capsys):
    with pytest.raises(ValueError, match="unknown top 'nosuch'.*lna_cr"):
        run.top_plan("nosuch")
    with pytest.raises(SystemExit) as e:
        run.main(["--top", "nosuch"])
    assert e.value.code == 2
    err = capsys.readouterr().err
    assert "nosuch" in err and "lna, lna_cr" in err


def test_cascade_plan_is_the_default():
    pts, conds = run.top_plan("lna")
    assert conds == {}
    assert pts == sweep.plan(currents=run.CURRENTS, extra=tuple(run.DESIGN.values()))


def test_variant_plan_has_wide_fingers_at_the_stack_current():
    pts, conds = run.top_plan("lna_cr")
    points = [(wf, nf, i, tag) for wf, pl in pts.items() for nf, i, tag in pl]
    assert run.STACK == pytest.approx(600e-6)
    assert all(wf >= 5 for wf, _, _, _ in points)
    assert all(i == run.STACK for _, _, i, _ in points)
    for stage in ("M1", "M2"):
        wfs = {wf for wf, _, _, tag in points if tag == stage}
        assert {5, 10} <= wfs
        assert len({nf for wf, nf, _, tag in points if tag == stage and wf == 5}) >= 10
        assert conds[stage].separate
    assert (5, 80, run.STACK, "M1") in points
    assert (5, 40, run.STACK, "M2") in points
    # m near 0.40 V: M1's drain there, M2's source there above its bulk
    assert conds["M1"].vds == pytest.approx(0.40) and conds["M1"].vbs == 0
    assert conds["M2"].vds == pytest.approx(1.40) and conds["M2"].vbs == pytest.approx(-0.40)


def test_separate_fingers_are_one_instance_each():
    lines = sweep.fet_lines("M1", "d", "g", "0", "0", 5, 4, separate=True).splitlines()
    assert len(lines) == 4 and len({line.split()[0] for line in lines}) == 4
    assert all(" w=5 " in line and " nf=1 " in line for line in lines)
    one = sweep.fet_lines("M1", "d", "g", "0", "0", 5, 4)
    assert len(one.splitlines()) == 1 and " w=20 " in one and " nf=4 " in one


def test_separate_fingers_share_the_current_evenly(tmp_path):
    # the bias of separate fingers comes from one finger at its share: it must match a .dc
    # sweep of all of them
    nf, i = 8, 240e-6
    bias = sweep.Bias(0.40, 0.0, True, "")
    vg = sweep.dc_bias(str(tmp_path / "one"), 5, [nf], [(nf, i)], bias=bias)[(nf, i)]
    body = (f"Vg g 0 dc {vg:.6f}\nVd d 0 dc 0.4\n"
            + sweep.fet_lines("M1", "d", "g", "0", "0", 5, nf, separate=True)
            + "\n.control\nop\nlet idd = -i(vd)\necho \"@@ op\"\nprint idd\n.endc\n.end\n")
    res = spice.run_deck(str(tmp_path), "all", body)
    (idd,) = spice.need(res, "op", ["idd"], "all")
    assert idd == pytest.approx(i, rel=2e-3)
