import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from test_dr6_attenuator import FIGURE, figure
from test_dr12_p1db_range import bracket, levels, v_rfin

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "generate_cr.py"
BIAS = ROOT / "cells" / "lna_cr_bias.spice"
CONFIG = ROOT / "signoff" / "nestmatch_lna_cr.toml"
OWN = {"loop", "core_bias"}

CASCADE_NAMES = [r"\blna_core\b", r"\blna_bias\b", r"\blna_stage[12]\b", r"\bvbias\b",
                 r"\bxb_dr\b", r"cells/lna\.spice", r"^Xdut .* lna\s*$", r"\b372e-6\b",
                 r"\b300e-6\b"]


def generate(out, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), *extra],
                          capture_output=True, text=True, timeout=60, cwd=ROOT)


def port_decks():
    return sorted(p.stem for p in (ROOT / "benches").glob("*.sp")
                  if p.stem not in OWN and not p.stem.startswith("cr_"))


def copy_benches(tmp_path):
    src = tmp_path / "benches"
    shutil.copytree(ROOT / "benches", src, ignore=shutil.ignore_patterns("*.py", "__pycache__"))
    return src


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path.name}: '{old}' is not in the deck, so the test edits nothing"
    path.write_text(text.replace(old, new))


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    out = tmp_path_factory.mktemp("cr")
    run = generate(out)
    assert run.returncode == 0, run.stderr
    return {p.stem: p.read_text() for p in out.glob("*.sp")}


def stated_stack_ua():
    found = re.search(r"designed stack current[^:\n]*:\s*([0-9.]+)\s*uA", BIAS.read_text())
    assert found, f"{BIAS.name} does not state the designed stack current"
    return found.group(1)


# the generated set

def test_every_port_deck_is_generated(decks):
    assert sorted(decks) == port_decks()
    assert {"sp", "noise", "p1db", "iip3", "tran", "idle", "settle", "off", "ringdown"} <= set(decks)


def test_configuration_runs_every_generated_deck(decks):
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    generated = {b["name"]: b["deck"] for b in benches if b["deck"].startswith("build/")}
    assert generated == {name: f"build/cr/benches/{name}.sp" for name in decks}
    assert {b["deck"] for b in benches} - set(generated.values()) == {"benches/cr_loop.sp"}


def test_no_cascade_name_left(decks):
    for name, text in decks.items():
        for pattern in CASCADE_NAMES:
            assert not re.search(pattern, text, re.MULTILINE), f"{name}.sp keeps {pattern}"


def test_every_deck_names_the_variant(decks):
    for name, text in decks.items():
        assert ".include cells/lna_cr_core.spice\n" in text, name
        assert ".include cells/lna_cr.spice\n" in text, name
        assert re.search(r"^Xdut rfin rfout iref en vdd 0 lna_cr$", text, re.MULTILINE), name
        title, note = text.splitlines()[:2]
        assert title.startswith(f"* {name}: ") and f"benches/{name}.sp" in note


# the variant's probes and figures

def test_idle_probes_the_stack_at_ls1_and_ld2(decks):
    idle = decks["idle"]
    stack = stated_stack_ua()
    assert f"let i1_nom = {stack}e-6\n" in idle and f"let i2_nom = {stack}e-6\n" in idle
    assert "i(l.xdut.xld1" not in idle
    assert idle.count("i(l.xdut.xls1.l1)") == 4
    assert "let i_bias_ua = (-idd - i2)*1e6\n" in idle
    for figure in ["i_diff_ua", "v_m", "d_stack_pct", "d_v_m_mv", "i1_dc0_ua"]:
        assert f'echo "{figure} = ' in idle


def test_idle_headroom_run_comes_before_the_dc_case(decks):
    idle = decks["idle"]
    assert idle.index("alter @Vdd[dc] = $&v_low") < idle.index("alter @Vdd[dc] = $s_vdd")
    assert idle.index("alter @Vdd[dc] = $s_vdd") < idle.index("alter r.xdut.xls1.r1")


def test_settle_and_ringdown_watch_m(decks):
    assert 'echo "v_m_final = ' in decks["settle"]
    assert "wrdata settle.txt t_en i_ls1 i_ld2 v_m\n" in decks["settle"]
    ringdown = decks["ringdown"]
    assert "Ipm  0 xdut.m" in ringdown and "foreach nd g1 d1 g2 d2 m\n" in ringdown
    assert "let dv = deriv(v(xdut.m))" in ringdown


def test_p1db_judges_d2_against_m(decks):
    p1db = decks["p1db"]
    cascade = (ROOT / "benches" / "p1db.sp").read_text()
    assert "save rfout xdut.d1 xdut.d2 xdut.xc.g1 xdut.xc.g2 xdut.m vdd#branch\n" in p1db
    assert "  let mn = vecmin(v(xdut.m)*win + 1e3*(1 - win))\n" in p1db
    assert "  if d2n < mn\n" in p1db and "  if d2n < vd_min\n" not in p1db
    assert "  if d1n < vd_min\n" in p1db and "let vd_min = 0\n" in p1db
    assert 'echo "m_min_x_v = $&m_min_x_v"' in p1db
    assert "  if d2n < vd_min\n" in cascade and "xdut.m" not in cascade


def test_cascade_decks_are_not_touched(tmp_path):
    before = {p.name: p.read_text() for p in (ROOT / "benches").glob("*.sp")}
    assert generate(tmp_path / "out").returncode == 0
    assert before == {p.name: p.read_text() for p in (ROOT / "benches").glob("*.sp")}


# failures

def test_missing_pattern_stops_naming_the_deck(tmp_path):
    src = copy_benches(tmp_path)
    edit(src / "ringdown.sp", "foreach nd g1 d1 g2 d2\n", "foreach nd g1 d2\n")
    run = generate(tmp_path / "out", "--src", str(src))
    assert run.returncode != 0
    assert "ringdown.sp" in run.stderr and "foreach nd g1 d1 g2 d2" in run.stderr
    assert not (tmp_path / "out").exists()


def test_missing_top_stops_naming_the_deck(tmp_path):
    src = copy_benches(tmp_path)
    edit(src / "tran.sp", ".include cells/lna.spice\n", "")
    run = generate(tmp_path / "out", "--src", str(src))
    assert run.returncode != 0 and "tran.sp" in run.stderr


def test_cascade_name_left_stops_naming_the_deck(tmp_path):
    src = copy_benches(tmp_path)
    edit(src / "off.sp", "meas tran vb avg", "meas tran vbn avg v(xdut.xc.xen.vbias)\nmeas tran vb avg")
    run = generate(tmp_path / "out", "--src", str(src))
    assert run.returncode != 0
    assert "off.sp" in run.stderr and "vbias" in run.stderr


def test_unknown_deck_stops(tmp_path):
    src = copy_benches(tmp_path)
    shutil.copy(src / "sp.sp", src / "sp_wide.sp")
    run = generate(tmp_path / "out", "--src", str(src))
    assert run.returncode != 0 and "sp_wide.sp" in run.stderr


def test_unstated_stack_current_stops(tmp_path):
    bias = tmp_path / "lna_cr_bias.spice"
    bias.write_text(re.sub(r"designed stack current", "stack", BIAS.read_text()))
    run = generate(tmp_path / "out", "--bias", str(bias))
    assert run.returncode != 0 and "lna_cr_bias.spice" in run.stderr


# the p1db range, on a limiter in place of lna_cr (1 dB of compression near -19 dBm) with d1 held
# near vdd, g1 and g2 at vdd/3 in the instance xc, and m at 0.4 V swinging 10 times v(rfin)

P1DB_NETWORK = """\
.subckt lna_cr rfin rfout iref en vdd vss
.param a_lim=0.05
Rin rfin vss 50
Bx x vss V = 2*a_lim*tanh(v(rfin)/a_lim)
Rout x rfout 50
Rir iref vdd 10k
Rd1 vdd d1 1k
Rd1l d1 vss 1meg
{d2}
Bm m vss V = 0.4 + 10*v(rfin)
Xc vdd vss probe_gates
.ends lna_cr
.subckt probe_gates vdd vss
Rg1a vdd g1 20k
Rg1b g1 vss 10k
Rg2a vdd g2 20k
Rg2b g2 vss 10k
.ends probe_gates
"""
D2_NEAR_VDD = "Rd2 vdd d2 1k\nRd2l d2 vss 1meg"
# d2 - min(m) = 0.35 - 30*v, below zero above 11.7 mV of v(rfin) (about -28.6 dBm); d2 itself
# stays above 0 V up to 18.75 mV (about -24.5 dBm), so the -26 dBm level tells the two rules apart
D2_UNDER_M = "Bd2 d2 vss V = 0.75 + 40*v(rfin)"
V_BAD = 0.35 / 30


def run_p1db(tmp_path, deck, network):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH: the p1db range cannot be tested")
    lines = deck.splitlines()
    body = [ln for ln in lines[1:] if not ln.startswith(".include cells/")]
    assert len(body) == len(lines) - 4, "the p1db deck no longer includes exactly three cell files"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    (tmp_path / "p1db.sp").write_text("\n".join([lines[0], ".param vdd=1.8", network] + body) + "\n")
    run = subprocess.run([ngspice, "-b", "p1db.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-3000:]
    errors = [ln for ln in log.splitlines() if ln.lstrip().lower().startswith("error")]
    assert not errors, "\n".join(errors[:20])
    figures = {}
    for line in log.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures, log


def test_p1db_in_range_above_m(tmp_path, decks):
    figs, log = run_p1db(tmp_path, decks["p1db"], P1DB_NETWORK.format(d2=D2_NEAR_VDD))
    run = levels(log, "d2 near vdd")
    _, hi = bracket(log, "d2 near vdd")
    print(f"d2 near vdd: levels {[(p, ok) for p, _, ok in run]}, "
          + ", ".join(f"{k} {v:g}" for k, v in sorted(figs.items())))
    assert all(ok for _, _, ok in run)
    assert "pin_range_dbm" not in figs
    assert figure(figs, "p1db_kind", "p1db", log) == 1
    assert -20 < figure(figs, "ip1db_dbm", "p1db", log) < -18
    assert figure(figs, "m_min_x_v", "p1db", log) == pytest.approx(0.4 - 10 * v_rfin(hi), abs=2e-3)


def test_p1db_out_of_range_below_m(tmp_path, decks):
    figs, log = run_p1db(tmp_path, decks["p1db"], P1DB_NETWORK.format(d2=D2_UNDER_M))
    run = levels(log, "d2 under m")
    print(f"d2 under m: levels {[(p, ok) for p, _, ok in run]}, "
          + ", ".join(f"{k} {v:g}" for k, v in sorted(figs.items())))
    for pin, _, ok in run:
        if abs(20 * np.log10(v_rfin(pin) / V_BAD)) > 0.1:
            assert ok == (v_rfin(pin) <= V_BAD), f"level {pin} dBm in range {ok}"
    assert -26 in [p for p, _, ok in run if not ok], "-26 dBm, d2 above 0 V and below m, was in range"
    assert figure(figs, "pin_range_dbm", "p1db", log) == min(p for p, _, ok in run if not ok)
    assert "ip1db_dbm" not in figs
    assert "d2 below the lowest V(m)" in log
