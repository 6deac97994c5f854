import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(figures)

CORNERS = figures.CORNERS


def value(corner, name):
    # a different value at every corner and for every figure, so a swap shows
    return 1.0 + CORNERS.index(corner) + 0.01 * (sum(map(ord, name)) % 50)


@pytest.fixture
def run(tmp_path):
    runs = tmp_path / "spec"
    names = {}
    for entry in figures.DATASHEET:
        sources = entry[2]
        for bench, name in sources:
            names.setdefault(bench, set()).add(name)
    for _, _, name in figures.BREAKDOWN:
        names["saturation"].add(name)
    for bench, wanted in names.items():
        for corner in CORNERS:
            folder = runs / bench / corner
            folder.mkdir(parents=True)
            log = "command.log" if bench == "model_agreement" else "post.log"
            (folder / log).write_text("".join(f"{name} = {value(corner, name):.4f}\n" for name in sorted(wanted)))
            # a repeated figure: the reduction of the table must take the right one
            (folder / "run.log").write_text("settle_ns = 0.5\nphase_margin_deg = 999\n")
    for phase in (0, 90):
        folder = runs / "saturation_vswr" / f"fast_cold_phase_{phase}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"out_cb_vcb_peak_v = {3 + phase / 100}\nout_cb_sag_mv = {50 + phase}\n")
    for corner in CORNERS[:3]:
        folder = runs / "saturation_vswr" / f"{corner}_phase_90"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"out_cb_vcb_peak_v = 3\nout_cb_sag_mv = {60 + CORNERS.index(corner)}\n")
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in figures.rows_of():
        status = "missed on the schematic" if row["name"] == "op1db_60g_low" else "met on the schematic"
        table.append(f"| {row.get('about', row['name'])} | x | 1 | | tt | 1 | 1 | {status} |")
    (runs / "table.md").write_text("\n".join(table) + "\n")
    rows = ["row,where,value,unit,netlist"]
    for row in figures.rows_of():
        for corner in (row.get("corners") or CORNERS):
            rows.append(f"{row['name']},{corner},{value(corner, row['name']):.4f},,schematic")
    (runs / "values.csv").write_text("\n".join(rows) + "\n")
    band = tmp_path / "band.csv"
    band.write_text("range,corner,frequency_ghz,op1db_dbm\n" + "".join(
        f"{r},{c},{f},{5 + CORNERS.index(c) + f / 100 - 3 * (r == 'short')}\n"
        for r in ("long", "short") for c in CORNERS for f in (57, 60, 64)))
    edges = tmp_path / "edges.csv"
    edges.write_text("range,corner,frequency_ghz,model_op1db_dbm,transistor_op1db_dbm\n"
                     "long,slow_hot,57,6.0,5.5\nlong,slow_hot,64,5.8,5.2\nlong,fast_cold,57,8.0,8.3\nlong,fast_cold,64,7.9,7.7\n")
    for name in ("README.md", "datasheet.md"):
        sections = ["results", "breakdown"] if name == "README.md" else ["datasheet"]
        (tmp_path / name).write_text("# title\n\n" + "".join(
            f"<!-- figures.py:{section} -->\nold table\n<!-- figures.py:end -->\n\ntext after\n" for section in sections))
    return tmp_path


def main(tmp_path, *extra):
    return figures.main(["--runs", str(tmp_path / "spec"), "--run-name", "the run of commit nokit01",
                         "--band", str(tmp_path / "band.csv"), "--edges", str(tmp_path / "edges.csv"),
                         "--readme", str(tmp_path / "README.md"), "--datasheet", str(tmp_path / "datasheet.md"), *extra])


def test_tables_are_written_between_the_markers(run):
    assert main(run) == 0
    readme = (run / "README.md").read_text()
    assert "old table" not in readme and readme.count("text after") == 2
    assert "(Written by doc/figures.py from the run of commit nokit01.)" in readme
    sheet = (run / "datasheet.md").read_text()
    assert "| Output power at the rated input | -10 dBm available, 60 GHz, long range, 0.5 ps steps, not converged |" in sheet


def test_datasheet_takes_min_typ_max_over_the_corners(run):
    assert main(run) == 0
    sheet = (run / "datasheet.md").read_text()
    line = next(line for line in sheet.splitlines() if line.startswith("| Output power at 1 dB compression | 60 GHz, long"))
    low, typical, high = (float(cell) for cell in line.split("|")[3:6])
    assert typical == pytest.approx(value("tt", "op1db_dbm"), abs=0.006)
    assert low == pytest.approx(value("tt", "op1db_dbm"), abs=0.006)
    assert high == pytest.approx(value("fast_cold", "op1db_dbm"), abs=0.006)


def test_reductions_within_a_run(run):
    assert main(run) == 0
    sheet = (run / "datasheet.md").read_text()
    # the slowest settling is the larger printed value, the least margin the smaller
    settle = next(line for line in sheet.splitlines() if line.startswith("| Settling"))
    assert float(settle.split("|")[4]) == pytest.approx(value("tt", "settle_ns"), abs=0.06)
    margin = next(line for line in sheet.splitlines() if line.startswith("| Mirror loop phase margin"))
    assert float(margin.split("|")[4]) == pytest.approx(value("tt", "phase_margin_deg"), abs=0.06)


def test_vswr_and_band_rows(run):
    assert main(run) == 0
    sheet = (run / "datasheet.md").read_text()
    assert "| 3.00 | | 3.90 | V | saturation_vswr, extracted, 2 runs |" in sheet
    assert "| Least OP1dB from 57 to 64 GHz | long range, behavioural model | 5.57 | 5.57 | 8.57 |" in sheet
    assert "| OP1dB at the band edges | long range, transistors" in sheet and "| 5.20 | | 8.30 |" in sheet


def test_results_rows_at_their_corners(run):
    assert main(run) == 0
    readme = (run / "README.md").read_text()
    line = next(line for line in readme.splitlines() if line.startswith("| Supply power, high range, largest"))
    assert line.split("|")[4].strip() != "" and all(cell.strip() == "" for cell in line.split("|")[5:8])


def test_a_missing_figure_fails_and_writes_nothing(run, capsys):
    (run / "spec" / "saturation_low" / "slow_cold" / "post.log").write_text("pout_dbm = 1\n")
    before = (run / "README.md").read_text()
    assert main(run) == 1
    assert "saturation_low/slow_cold printed no" in capsys.readouterr().err
    assert (run / "README.md").read_text() == before


def test_a_missing_marker_fails(run, capsys):
    (run / "datasheet.md").write_text("# no markers\n")
    assert main(run) == 1
    assert "no marker" in capsys.readouterr().err


def test_band_records_can_be_left_out(run):
    assert figures.main(["--runs", str(run / "spec"), "--run-name", "x", "--band", "", "--edges", "",
                         "--readme", str(run / "README.md"), "--datasheet", str(run / "datasheet.md")]) == 0
    sheet = (run / "datasheet.md").read_text()
    assert "57 to 64 GHz |" not in sheet and "band edges" not in sheet
    assert "| Output power at the rated input |" in sheet


def test_results_carry_signoff_status(run):
    assert main(run) == 0
    readme = (run / "README.md").read_text()
    line = next(line for line in readme.splitlines() if line.startswith("| OP1dB at 60 GHz into 50 ohm, low range"))
    assert line.rstrip().endswith("| missed |")
    assert "on the schematic" not in readme


def test_every_corner_fall_row(run):
    assert main(run) == 0
    sheet = (run / "datasheet.md").read_text()
    assert ("| Output CB base fall | -10 dBm available into 3:1 at 90 degrees, worst of 57, 60 and 64 GHz, long range, "
            "0.5 ps steps, not converged | 60.0 | 60.0 | 140.0 |") in sheet


def test_every_rated_input_row_says_its_steps(run):
    assert main(run) == 0
    sheet = (run / "datasheet.md").read_text()
    rated = [line for line in sheet.splitlines() if "-10 dBm available" in line]
    assert len(rated) == 13
    assert all(line.split("|")[2].strip().endswith("0.5 ps steps, not converged") for line in rated)


def test_results_settling_row_gives_the_slowest_printed(run):
    # signoff's value (values.csv) differs from the printed ones, and run.log
    # holds a faster one: the row takes the slowest printed at each corner
    assert main(run) == 0
    readme = (run / "README.md").read_text()
    line = next(line for line in readme.splitlines() if line.startswith("| Each stage's collector current within 2%"))
    cells = [float(cell) for cell in line.split("|")[4:8]]
    assert cells == [pytest.approx(value(corner, "settle_ns"), abs=0.06) for corner in CORNERS]
    assert all(abs(cell - value(corner, "range_settling")) > 0.06 for cell, corner in zip(cells, CORNERS))
    assert line.rstrip().endswith("| met |")


def test_results_settling_row_fails_without_its_printed_figure(run, capsys):
    (run / "spec" / "range_settle" / "slow_hot" / "post.log").write_text("short_to_long_ratio = 0.5\n")
    (run / "spec" / "range_settle" / "slow_hot" / "run.log").write_text("\n")
    assert main(run) == 1
    assert "range_settle/slow_hot printed no settle_ns" in capsys.readouterr().err
