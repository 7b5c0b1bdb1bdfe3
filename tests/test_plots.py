import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib.image
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"
CASE = ROOT / "tests" / "cases" / "plots_run"
PNGS = ("sparams.png", "nf.png", "gain_vs_pin.png", "enable.png")
LABEL = "hand-written case tests/cases/plots_run"


def run_plots(run, out):
    for p in (SCRIPT, CASE):
        if not p.exists():
            pytest.fail(f"{p}: missing")
    return subprocess.run([sys.executable, str(SCRIPT), "--run", str(run), "--label", LABEL,
                           "--out", str(out)], capture_output=True, text=True, timeout=300)


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def test_case_draws_every_plot(tmp_path):
    out = tmp_path / "plots"
    r = run_plots(CASE, out)
    assert r.returncode == 0, r.stdout + r.stderr
    for name in PNGS:
        png = out / name
        assert png.is_file(), f"{png} not written"
        assert png.stat().st_size < 100_000, f"{png}: {png.stat().st_size} bytes"
        assert matplotlib.image.imread(png).shape[:2] == (400, 640), png
    readme = (out / "README.md").read_text()
    assert LABEL in readme
    for name in PNGS:
        assert f"| {name} |" in readme
    assert readme.count("| tt, ss_hot |") == 4
    for f in ("spec/sp/tt/sp_1_4ghz.txt", "spec/noise/ss_hot/nf_band.txt",
              "spec/p1db/tt/run.log", "spec/settle/ss_hot/settle.txt",
              "spec/settle/ss_hot/run.log"):
        assert f in readme, f


def expect_stop(run, tmp_path, named, words):
    out = tmp_path / "plots"
    r = run_plots(run, out)
    assert r.returncode == 1, r.stdout + r.stderr
    assert str(named) in r.stderr, r.stderr
    assert words in r.stderr, r.stderr
    assert not out.exists() or not any(out.iterdir()), "files written despite the error"


def test_missing_file_stops(tmp_path):
    run = copy_case(tmp_path)
    gone = run / "spec" / "noise" / "tt" / "nf_band.txt"
    gone.unlink()
    expect_stop(run, tmp_path, gone, "file missing")


def test_garbled_level_line_stops(tmp_path):
    run = copy_case(tmp_path)
    log = run / "spec" / "p1db" / "ss_hot" / "run.log"
    text = log.read_text()
    assert "level 2: pin_dbm -20 gain_db 8.0 " in text
    log.write_text(text.replace("level 2: pin_dbm -20 gain_db 8.0 ", "level 2: pin_dbm -20 gain 8.0 "))
    expect_stop(run, tmp_path, log, "garbled level line")


def test_garbled_table_row_stops(tmp_path):
    run = copy_case(tmp_path)
    table = run / "spec" / "sp" / "tt" / "sp_1_4ghz.txt"
    text = table.read_text()
    assert " 1.0500000000e+01 " in text
    table.write_text(text.replace(" 1.0500000000e+01 ", " 1.05000X0000e+01 "))
    expect_stop(run, tmp_path, table, "is not a number")
