import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "datasheet_tables.py"
DOC = "# doc\n\n<!-- results: begin -->\nold\n<!-- results: end -->\n\ntail\n"


def run(tmp_path, run_dir, doc_text=DOC):
    doc = tmp_path / "datasheet.md"
    doc.write_text(doc_text)
    proc = subprocess.run([sys.executable, str(SCRIPT), "--run", str(run_dir), "--core-run",
                           str(tmp_path / "core"), "--label", "test", "--doc", str(doc)],
                          capture_output=True, text=True, timeout=120)
    return proc, doc.read_text()


def test_missing_run_folder(tmp_path):
    proc, text = run(tmp_path, tmp_path / "nokit_run")
    assert proc.returncode == 1 and "nokit_run/spec" in proc.stderr
    assert text == DOC


def test_bench_without_its_figure(tmp_path):
    folder = tmp_path / "r" / "spec" / "sp" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("s11_db = -18\n")
    proc, text = run(tmp_path, tmp_path / "r")
    assert proc.returncode == 1 and "spec/sp/tt/run.log" in proc.stderr
    assert "s21_db" in proc.stderr and "not printed" in proc.stderr
    assert text == DOC


def test_datasheet_without_markers(tmp_path):
    (tmp_path / "r" / "spec").mkdir(parents=True)
    proc, text = run(tmp_path, tmp_path / "r", doc_text="# doc\n")
    assert proc.returncode == 1 and "results: begin" in proc.stderr
    assert text == "# doc\n"
