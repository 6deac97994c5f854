import json
import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

import ci_cost  # noqa: E402

RUSAGE = """Transient iterations = {iterations}
Transient timepoints = {points}
Rejected timepoints = {rejected}
Transient analysis time = {seconds}
Total analysis time (seconds) = {seconds}
"""


def write_raw(path, times, count=3):
    header = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {count}",
              f"No. Points: {len(times)}", "Variables:", "\t0\ttime\ttime"]
    header += [f"\t{index}\tv({index})\tvoltage" for index in range(1, count)]
    body = b"".join(struct.pack("<d", value) + bytes(8 * (count - 1)) for value in times)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def run_folder(path, decks):
    path.mkdir(parents=True)
    for name, (iterations, points, seconds, stop) in decks.items():
        (path / f"{name}.log").write_text("ngspice output\n" + RUSAGE.format(
            iterations=iterations, points=points, rejected=0, seconds=seconds))
        write_raw(path / f"{name}.raw", [0.0, stop / 2, stop])
    (path / "post.log").write_text("figure = 1\n")


def test_run_cost_sums_the_decks_of_a_model_run(tmp_path):
    run_folder(tmp_path / "tt", {"output_block": (100, 40, 2.5, 112e-9), "chain": (50, 20, 1.5, 52e-9)})
    cost = ci_cost.run_cost(tmp_path / "tt")
    assert cost["seconds"] == pytest.approx(4.0)
    assert cost["iterations"] == 150 and cost["timepoints"] == 60
    assert cost["simulated_ns"] == pytest.approx(164.0)
    assert cost["decks"] == 2


def test_rusage_takes_the_last_statistics_of_a_log():
    text = RUSAGE.format(iterations=5, points=2, rejected=0, seconds=0.1) + RUSAGE.format(
        iterations=9, points=4, rejected=0, seconds=0.7)
    assert ci_cost.log_statistics(text)["seconds"] == pytest.approx(0.7)
    assert ci_cost.log_statistics(text)["iterations"] == 9
    assert ci_cost.log_statistics("no statistics here\n") is None


def test_a_run_without_statistics_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text("ngspice-45 done\n")
    with pytest.raises(ci_cost.CostError, match="rusage"):
        ci_cost.run_cost(tmp_path / "tt")


def test_a_truncated_raw_file_fails(tmp_path):
    write_raw(tmp_path / "run.raw", [0.0, 1e-9, 2e-9])
    blob = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "run.raw").write_bytes(blob[:-12])
    with pytest.raises(ci_cost.CostError, match="shorter"):
        ci_cost.last_time(tmp_path / "run.raw")


def test_run_folders_map_to_their_corner():
    corners = ["tt", "slow_hot", "slow_cold", "fast_cold"]
    assert ci_cost.corner_of("fast_cold_freq_57000000000.0_phase_90", corners) == "fast_cold"
    assert ci_cost.corner_of("tt_sample_10", corners) == "tt"
    assert ci_cost.corner_of("slow_cold", corners) == "slow_cold"
    with pytest.raises(ci_cost.CostError):
        ci_cost.corner_of("nokit_corner", corners)


@pytest.mark.parametrize("unit, before, after, within", [
    ("dBm", 7.8464, 7.8264, True), ("dBm", 7.8264, 7.8464, True), ("dBm", 7.85, 7.80, False),
    ("mV", 85.8, 87.9, False), ("mV", 87.9, 85.8, False), ("mV", 85.8, 84.0, True),
    ("V", 3.54, 3.548, True), ("V", 3.548, 3.56, False),
    ("degrees", 3.2, 2.8, True), ("degrees", 2.8, 3.4, False),
    ("mW", 65.86, 66.10, True), ("mW", 66.10, 65.86, True), ("mW", 65.86, 67.0, False),
])
def test_tolerances_hold_both_ways(unit, before, after, within):
    assert ci_cost.difference(before, after, unit)[1] is within


def test_a_unit_with_no_tolerance_reports_its_change_only():
    change, within = ci_cost.difference(9.004, 9.1, "")
    assert change == pytest.approx(0.096) and within is None


def write_values(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},{unit},schematic\n"
                                                               for row, where, value, unit in rows))


def test_rows_repeated_at_one_place_are_paired_in_order(tmp_path):
    write_values(tmp_path / "a.csv", [("settle", "tt", 5.8, "ns"), ("settle", "tt", 8.5, "ns")])
    write_values(tmp_path / "b.csv", [("settle", "tt", 5.7, "ns"), ("settle", "tt", 8.6, "ns")])
    rows = ci_cost.compare(ci_cost.values(tmp_path / "a.csv"), ci_cost.values(tmp_path / "b.csv"))
    assert [(first, second) for _, _, first, second, *_ in rows] == [(5.8, 5.7), (8.5, 8.6)]


def test_a_row_missing_on_one_side_is_outside(tmp_path):
    write_values(tmp_path / "a.csv", [("op1db", "tt", 7.8, "dBm"), ("gain", "tt", 34.5, "dB")])
    write_values(tmp_path / "b.csv", [("op1db", "tt", 7.8, "dBm")])
    rows = ci_cost.compare(ci_cost.values(tmp_path / "a.csv"), ci_cost.values(tmp_path / "b.csv"))
    assert ("gain", "tt", 34.5, None, "dB", None, False) in rows


def test_an_empty_values_file_fails(tmp_path):
    write_values(tmp_path / "a.csv", [])
    with pytest.raises(ci_cost.CostError, match="no row"):
        ci_cost.values(tmp_path / "a.csv")


def clone(root, op1db, seconds):
    spec = root / "build" / "signoff" / "aubade_chirp" / "spec"
    write_values(spec / "values.csv", [("op1db_60g_high", "tt", op1db, "dBm")])
    (spec.parent / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    run_folder(spec / "compression_high" / "tt", {"run": (1000, 400, seconds, 128e-9)})


def test_the_record_counts_rows_outside_their_tolerance(tmp_path):
    clone(tmp_path / "before", 7.8464, 268.0)
    clone(tmp_path / "after", 7.80, 156.0)
    config = tmp_path / "signoff" / "aubade_chirp.toml"
    config.parent.mkdir()
    config.write_text('[[corner]]\nname = "tt"\n')
    record = tmp_path / "ci_cost.md"
    assert ci_cost.write_record(record, tmp_path / "before", tmp_path / "after", config) == 1
    text = record.read_text()
    assert "| op1db_60g_high | tt | 7.8464 | 7.8 | dBm | -0.0464 | NO |" in text
    assert "| all | | | | | | 268 | 156 |" in text
