import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

import band_csv  # noqa: E402


def write_edges_log(runs, corner, text):
    folder = runs / "band_edges_long" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


LOG = """model_gain_ss_db = 34.5
model_op1db_57ghz_dbm = 6.1000
transistor_op1db_57ghz_dbm = 5.9000
band_edge_error_57ghz_db = 0.2000
model_op1db_64ghz_dbm = 5.5000
transistor_op1db_64ghz_dbm = 4.8000
band_edge_error_max_db = 0.7000
"""


def test_edges_take_model_and_transistor_at_each_edge(tmp_path):
    runs = tmp_path / "spec"
    write_edges_log(runs, "slow_hot", LOG)
    write_edges_log(runs, "fast_cold", LOG.replace("5.9000", "6.2000"))
    out = tmp_path / "edges.csv"
    assert band_csv.main([str(runs), str(out), "--edges", "--corners", "slow_hot,fast_cold"]) == 0
    assert out.read_text().splitlines() == [
        band_csv.EDGES_HEADER,
        "long,slow_hot,57,6.1000,5.9000", "long,slow_hot,64,5.5000,4.8000",
        "long,fast_cold,57,6.1000,6.2000", "long,fast_cold,64,5.5000,4.8000"]


@pytest.mark.parametrize("text, named", [
    ("model_gain_ss_db = 34.5\n", "no transistor OP1dB"),
    (LOG.replace("model_op1db_64ghz_dbm = 5.5000\n", ""), "no model OP1dB at 64 GHz"),
])
def test_edges_fail_on_a_short_log(tmp_path, capsys, text, named):
    runs = tmp_path / "spec"
    write_edges_log(runs, "slow_hot", text)
    assert band_csv.main([str(runs), str(tmp_path / "edges.csv"), "--edges", "--corners", "slow_hot"]) == 1
    assert named in capsys.readouterr().err
    assert not (tmp_path / "edges.csv").exists()


def test_edges_fail_on_a_missing_corner(tmp_path, capsys):
    runs = tmp_path / "spec"
    write_edges_log(runs, "slow_hot", LOG)
    assert band_csv.main([str(runs), str(tmp_path / "edges.csv"), "--edges", "--corners", "slow_hot,fast_cold"]) == 1
    assert "fast_cold" in capsys.readouterr().err
