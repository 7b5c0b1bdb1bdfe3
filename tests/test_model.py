import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import run as model_run  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TT = os.path.join(CASES, "model_tt.params")
SIMS = model_run.SIMS


@pytest.fixture(scope="session")
def builds(tmp_path_factory):
    return model_run.build(str(tmp_path_factory.mktemp("model_build")))


@pytest.fixture(scope="session")
def tt(builds, tmp_path_factory):
    out = str(tmp_path_factory.mktemp("model_tt"))
    results = model_run.simulate(builds, TT, out)
    return model_run.figures(results, TT), model_run.read_params(TT)


@pytest.mark.parametrize("sim", SIMS)
def test_small_signal_gain_is_s21(tt, sim):
    fig, keys = tt
    assert fig[f"gain_err_db_{sim}"] <= 0.01
    assert abs(fig[f"gain_deg_{sim}"] - keys["s21_deg"][0]) <= 0.1


@pytest.mark.parametrize("sim", SIMS)
def test_nf_within_0p3_db(tt, sim):
    fig, _keys = tt
    assert fig[f"nf_err_db_{sim}"] <= 0.3


@pytest.mark.parametrize("sim", SIMS)
def test_p1db_within_1_db_of_the_bench(tt, sim):
    fig, _keys = tt
    assert fig[f"p1db_err_db_{sim}"] <= 1.0
    assert fig[f"p1db_kind_{sim}"] == -1       # model_tt's rows cross +1 dB first (expansion)


@pytest.mark.parametrize("sim", SIMS)
def test_t95_within_10_pct_of_the_bench(tt, sim):
    fig, _keys = tt
    assert fig[f"t95_err_pct_{sim}"] <= 10.0
    assert fig[f"gain_t95_us_{sim}"] >= fig[f"t95_us_{sim}"]   # a = n1*n2 lags either current


@pytest.mark.parametrize("sim", SIMS)
def test_powered_down_gives_no_output(tt, sim):
    fig, _keys = tt
    assert fig[f"off_out_v_{sim}"] == 0.0 and fig[f"off_i_rel_{sim}"] == 0.0


def test_simulators_agree_on_gain(tt):
    fig, _keys = tt
    assert abs(fig["gain_db_icarus"] - fig["gain_db_verilator"]) <= 1e-6


@pytest.mark.parametrize("sim", SIMS)
def test_same_seed_same_nf(builds, tt, tmp_path, sim):
    fig, _keys = tt
    again = model_run.simulate(builds, TT, str(tmp_path), sims=(sim,), tests=("nf",))
    assert again[("nf", sim)]["nf_db"] == fig[f"nf_db_{sim}"]


# parameter files the model must refuse, in both simulators

BAD = [
    ("model_garbled.params", "lna.params line 5: '3.9x7' after key nf_db is not a number"),
    ("model_unknown_key.params", "lna.params line 5: unknown key nf_dB"),
    ("model_no_t2.params", "lna.params: required key t2_us missing"),
    ("model_td_past_t95.params", "lna.params: key td1_us must be at least 0 and below t1_us"),
]


@pytest.mark.parametrize("sim", SIMS)
@pytest.mark.parametrize("case,message", BAD)
def test_bad_parameter_file_stops_the_model(builds, tmp_path, sim, case, message):
    path = os.path.join(CASES, case)
    with pytest.raises(model_run.ModelError) as err:
        model_run.simulate(builds, path, str(tmp_path), sims=(sim,), tests=("gain",))
    text = str(err.value)
    assert case in text and f"tb_gain in {sim}" in text and "simulation failed" in text
    assert message in text     # the model's own $fatal, naming its file (the run's copy)


@pytest.mark.parametrize("sim", SIMS)
def test_model_without_parameter_file_stops(builds, tmp_path, sim):
    argv = builds[("gain", sim)]
    proc = subprocess.run(argv, cwd=str(tmp_path), capture_output=True, text=True, timeout=600)
    assert proc.returncode != 0
    assert "cannot open the parameter file lna.params" in proc.stdout + proc.stderr


def test_driver_missing_parameter_file_names_it(builds, tmp_path):
    path = str(tmp_path / "absent.params")
    with pytest.raises(model_run.ModelError, match="absent.params"):
        model_run.simulate(builds, path, str(tmp_path))


def test_command_line_exits_non_zero_naming_the_file(tmp_path):
    path = os.path.join(CASES, "model_garbled.params")
    proc = subprocess.run([sys.executable, "-m", "model.run", path, "--out", str(tmp_path),
                           "--sim", "icarus", "--tests", "gain"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert proc.returncode == 1
    assert "model_garbled.params" in proc.stderr and "tb_gain in icarus" in proc.stderr
    assert "=" not in proc.stdout


# the driver's reading of the figures

def fake(text):
    return {("gain", "icarus"): [sys.executable, "-c", f"print({text!r})"]}


def test_missing_figure_line_fails(tmp_path):
    with pytest.raises(model_run.ModelError, match="tb_gain in icarus: missing figure.*gain_deg"):
        model_run.simulate(fake("gain_db = 10.5"), TT, str(tmp_path), sims=("icarus",),
                           tests=("gain",))


def test_unparsed_figure_line_fails(tmp_path):
    with pytest.raises(model_run.ModelError, match="tb_gain in icarus: unparsed figure line"):
        model_run.simulate(fake("gain_db = nan\ngain_deg = 1"), TT, str(tmp_path),
                           sims=("icarus",), tests=("gain",))
