import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

import record  # noqa: E402

LINES = "row x, met: 1\nrow y, missed on the schematic: 3\nrow z, met on the schematic: 2\nrow w, not measured: failed\n"


def test_record_counts_rows_by_status_and_says_the_result(tmp_path):
    path = tmp_path / "r.md"
    assert record.main([str(path), "title", "--", "printf", LINES]) == 0
    text = path.read_text()
    assert "Result: passed. Exit status: 0. Rows not met or not measured: 2." in text
    assert "row y, missed on the schematic: 3" in text


def test_a_failed_command_is_recorded_as_failed(tmp_path):
    path = tmp_path / "r.md"
    assert record.main([str(path), "title", "--", "sh", "-c", "echo 'row x, met: 1'; exit 3"]) == 3
    assert "Result: failed. Exit status: 3." in path.read_text()


def test_the_record_names_the_commit(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "a.txt").write_text("a\n")
    git = ["git", "-C", str(tmp_path), "-c", "user.name=x", "-c", "user.email=x@invalid"]
    subprocess.run(git + ["add", "a.txt"], check=True)
    subprocess.run(git + ["commit", "-qm", "a"], check=True)
    commit = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    (tmp_path / "doc" / "records").mkdir(parents=True)
    path = tmp_path / "doc" / "records" / "r.md"
    assert record.main(["--cwd", str(tmp_path), str(path), "title", "--", "true"]) == 0
    assert f"Run on commit {commit}.\n" in path.read_text()
    (tmp_path / "a.txt").write_text("b\n")
    assert record.main(["--cwd", str(tmp_path), str(path), "title", "--", "true"]) == 0
    assert f"Run on commit {commit}, with uncommitted changes." in path.read_text()
