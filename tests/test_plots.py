import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from test_chain import write_raw
from test_compression import LEVELS, expected_op1db, stepped_run
from test_saturation import held_run

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
VDD = {"tt": 2.5, "slow_hot": 2.375, "slow_cold": 2.375, "fast_cold": 2.625}
RANGES = ["long", "short"]
EXTRACTED = "* The cells of bench {bench}\n* driver_stage, extracted by Magic\n* cb_bypass, extracted by Magic\n" \
            "* output_stage, extracted by Magic\n* bias_mirror\n"
SCHEMATIC = "* The cells of bench {bench}\n* driver_stage\n* cb_bypass\n* output_stage\n* bias_mirror\n"


def saturation(range_name, corner):
    # a different limiter for every run, so a swapped corner or range shows
    return 0.4 + 0.1 * CORNERS.index(corner) + (0.05 if range_name == "short" else 0.0)


def supply_current(corner):
    return 0.020 + 0.001 * CORNERS.index(corner)


def settle_vectors(stop=420e-9, fall=220e-9):
    time = np.arange(0.0, stop + 1e-13, 0.1e-9)
    short = (time >= 20e-9) & (time < fall)
    pin = np.where(short, 1.2, 0.0)
    scale = np.where(short, 0.5, 1.0)
    return {"time": time, plots.DRIVER_CURRENT: 4.8e-3 * scale,
            plots.OUTPUT_CURRENT: 16.8e-3 * scale, plots.RANGE_PIN: pin}


def rated_emf(range_name, corner):
    # a different drive for every run, so a swapped corner or range shows
    return math.sqrt(0.4 * 10 ** ((-10 - CORNERS.index(corner) - 5 * (range_name == "short")) / 10))


def write_edges(path, rows=None):
    if rows is None:
        rows = [f"long,{corner},{ghz},{6 + CORNERS.index(corner)},{5.5 + CORNERS.index(corner) + 0.1 * (ghz - 57)}"
                for corner in ("slow_hot", "fast_cold") for ghz in (57, 64)]
    path.write_text(",".join(plots.EDGES_HEADER) + "\n" + "\n".join(rows) + "\n")


def write_band(path, rows=None):
    if rows is None:
        rows = [f"{range_name},{corner},{57 + 0.5 * step:.1f},{5 + CORNERS.index(corner) - 4 * (range_name == 'short')}"
                for range_name in RANGES for corner in CORNERS for step in range(15)]
    path.write_text("range,corner,frequency_ghz,op1db_dbm\n" + "\n".join(rows) + "\n")


def near_s21_db(range_name, corner, frequency_ghz):
    # a slope across the band, and its own offset for every range and corner
    return 30.0 + 5 * CORNERS.index(corner) + 0.2 * (frequency_ghz - 60.0) - 12 * (range_name == "short")


def near_s11_db(range_name, corner, frequency_ghz):
    # under 0 dB over the whole sweep, so mu stays finite
    away = np.minimum(np.abs(frequency_ghz - 60.0), 50.0)
    return -12.0 - CORNERS.index(corner) + 0.1 * away + 0.5 * (range_name == "short")


def write_sparam(folder, range_name, corner, points=399):
    # the benches' grid: 399 points from 1 to 200 GHz, one every 0.5 GHz
    frequency = skrf.Frequency(1, 200, points, unit="ghz")
    ghz = frequency.f / 1e9
    s = np.zeros((len(ghz), 2, 2), dtype=complex)
    s[:, 0, 0] = 10 ** (near_s11_db(range_name, corner, ghz) / 20)
    s[:, 1, 1] = 0.1
    s[:, 1, 0] = 10 ** (near_s21_db(range_name, corner, ghz) / 20)
    skrf.Network(frequency=frequency, s=s, z0=50).write_touchstone(str(folder / "sparam"))


@pytest.fixture(scope="module")
def pristine(tmp_path_factory):
    base = tmp_path_factory.mktemp("pristine")
    runs = base / "spec"
    for range_name, bench in plots.SPARAM_BENCHES.items():
        for corner in CORNERS:
            folder = runs / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(EXTRACTED.format(bench=bench))
            write_sparam(folder, range_name, corner)
    for range_name, bench in plots.COMPRESSION_BENCHES.items():
        for corner in CORNERS:
            folder = runs / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(EXTRACTED.format(bench=bench))
            time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, saturation(range_name, corner), idle=4e-9)
            write_raw(folder / "compression.raw", {
                "time": time, "v(rfout)": output, "v(drive_amplitude)": drive,
                "i(vsupply)": np.full_like(time, -supply_current(corner))})
    for range_name, bench in plots.SATURATION_BENCHES.items():
        for corner in CORNERS:
            folder = runs / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(EXTRACTED.format(bench=bench))
            write_raw(folder / "saturation.raw", held_run(emf=rated_emf(range_name, corner)))
    folder = runs / "range_settle" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED.format(bench="range_settle"))
    write_raw(folder / "range_settle.raw", settle_vectors())
    write_band(base / "band_sweep.csv")
    write_edges(base / "band_edges.csv")
    return base


@pytest.fixture
def inputs(pristine, tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "HOLD", 3e-9)
    monkeypatch.setattr(plots, "GAP", 2e-9)
    shutil.copytree(pristine, tmp_path / "in")
    return tmp_path / "in"


def run(inputs, tmp_path):
    return plots.main(["--runs", str(inputs / "spec"), "--band", str(inputs / "band_sweep.csv"),
                       "--edges", str(inputs / "band_edges.csv"), "--out", str(tmp_path / "out")])


def test_draws_every_plot(inputs, tmp_path):
    assert run(inputs, tmp_path) == 0
    for name in ("s_parameters.png", "compression.png", "band_sweep.png", "range_settle.png"):
        size = (tmp_path / "out" / name).stat().st_size
        assert 10_000 < size < 200_000, name


def test_compression_levels_per_range_and_corner(inputs):
    figures, netlist = plots.load_compression(inputs / "spec", VDD)
    assert netlist == "extracted stages"
    for range_name in RANGES:
        for corner in CORNERS:
            result = figures[range_name, corner]
            assert len(result["levels"]) == len(LEVELS)
            assert result["gain_ss_db"] == pytest.approx(20 * math.log10(20.0), abs=0.02)
            assert result["op1db_dbm"] == pytest.approx(
                expected_op1db(20.0, saturation(range_name, corner)), abs=0.1)
            # supply power is taken at the corner's own supply
            assert result["supply_mw"] == pytest.approx(1e3 * VDD[corner] * supply_current(corner), rel=1e-6)


def test_compression_levels_carry_pae(inputs):
    figures, _ = plots.load_compression(inputs / "spec", VDD)
    for (range_name, corner), result in figures.items():
        for level in result["levels"]:
            supply = 1e3 * VDD[corner] * supply_current(corner)
            assert level["pae"] == pytest.approx(
                100 * (10 ** (level["pout"] / 10) - 10 ** (level["pin"] / 10)) / supply, rel=1e-6)


def test_rated_drive_per_range_and_corner(inputs):
    figures, netlist = plots.load_saturation(inputs / "spec", CORNERS)
    assert netlist == "extracted stages"
    for range_name in RANGES:
        for corner in CORNERS:
            result = figures[range_name, corner]
            assert result["drive_dbm"] == pytest.approx(
                -10 - CORNERS.index(corner) - 5 * (range_name == "short"), abs=1e-6)
            assert result["pae_percent"] > 0


def test_edges_are_sorted_per_corner(tmp_path):
    write_edges(tmp_path / "edges.csv", ["long,fast_cold,64,7,6.5", "long,fast_cold,57,7,6.1", "long,slow_hot,57,6,5.2"])
    edges = plots.load_edges(tmp_path / "edges.csv", CORNERS)
    assert edges == {("long", "fast_cold"): [(57.0, 6.1), (64.0, 6.5)], ("long", "slow_hot"): [(57.0, 5.2)]}


def test_near_band_curves_per_range_and_corner(inputs):
    networks, near, netlist = plots.load_sparams(inputs / "spec", CORNERS)
    assert netlist == "extracted stages"
    assert set(near) == set(networks) == {(name, corner) for name in RANGES for corner in CORNERS}
    for (range_name, corner), (frequency, s21, s11) in near.items():
        assert frequency[0] == pytest.approx(50.0) and frequency[-1] == pytest.approx(70.0)
        assert len(frequency) == 41
        assert s21 == pytest.approx(near_s21_db(range_name, corner, frequency), abs=1e-6)
        assert s11 == pytest.approx(near_s11_db(range_name, corner, frequency), abs=1e-6)


def test_specification_gives_corners_and_limits():
    corners, limits = plots.specification()
    assert corners == VDD
    assert limits == {"long": 5.0, "short": -1.0}


def test_band_rows_are_sorted_per_series(tmp_path):
    rows = ["short,tt,64,-0.5", "long,tt,64,6.5", "long,tt,57,5.5", "short,tt,57,-0.8", "long,tt,60.5,7"]
    write_band(tmp_path / "band.csv", rows)
    series = plots.load_band(tmp_path / "band.csv", ["tt"])
    assert series["long", "tt"][0].tolist() == [57.0, 60.5, 64.0]
    assert series["long", "tt"][1].tolist() == [5.5, 7.0, 6.5]
    assert series["short", "tt"][0].tolist() == [57.0, 64.0]
    assert series["short", "tt"][1].tolist() == [-0.8, -0.5]


def test_settle_takes_the_corners_present(inputs):
    folder = inputs / "spec" / "range_settle" / "fast_cold"
    folder.mkdir()
    (folder / "cells.spice").write_text(EXTRACTED.format(bench="range_settle"))
    write_raw(folder / "range_settle.raw", settle_vectors())
    records, _ = plots.load_settle(inputs / "spec", CORNERS)
    assert list(records) == ["tt", "fast_cold"]
    assert records["tt"]["edges"] == [pytest.approx(20e-9, abs=0.15e-9), pytest.approx(220e-9, abs=0.15e-9)]


def test_netlist_names_what_was_simulated(tmp_path):
    folders = []
    for name, text in (("a", EXTRACTED), ("b", EXTRACTED), ("c", SCHEMATIC)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "cells.spice").write_text(text.format(bench="x"))
        folders.append(tmp_path / name)
    assert plots.netlist(folders[:2]) == "extracted stages"
    assert plots.netlist(folders[2:]) == "schematic stages"
    assert plots.netlist(folders) == "mixed schematic and extracted stages"
    assert plots.netlist(folders[::-1]) == "mixed schematic and extracted stages"


def test_corner_words():
    assert plots.corner_words(CORNERS) == "four corners"
    assert plots.corner_words(["tt"]) == "tt only"
    assert plots.corner_words(["tt", "slow_hot", "fast_cold"]) == "tt, slow_hot and fast_cold"


# faults in the inputs: each must stop the script, name the culprit and write nothing

def remove_folder(inputs):
    shutil.rmtree(inputs / "spec" / "sparam_low" / "slow_cold")


def remove_touchstone(inputs):
    (inputs / "spec" / "sparam_high" / "fast_cold" / "sparam.s2p").unlink()


def short_sweep(inputs):
    folder = inputs / "spec" / "sparam_high" / "tt"
    network = skrf.Network(str(folder / "sparam.s2p"))
    network["1-100ghz"].write_touchstone(str(folder / "sparam"))


def coarse_sweep(inputs):
    # 67 points from 1 to 200 GHz leave a 3 GHz step, too coarse for the band view
    write_sparam(inputs / "spec" / "sparam_low" / "tt", "short", "tt", points=67)


def remove_compression(inputs):
    (inputs / "spec" / "compression_low" / "slow_hot" / "compression.raw").unlink()


def drop_drive(inputs):
    path = inputs / "spec" / "compression_high" / "tt" / "compression.raw"
    time, output, drive = stepped_run(LEVELS, 4e-9, 20.0, 0.5, idle=4e-9)
    write_raw(path, {"time": time, "v(rfout)": output, "i(vsupply)": np.full_like(time, -0.02)})


def truncate_compression(inputs):
    path = inputs / "spec" / "compression_high" / "slow_cold" / "compression.raw"
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) * 2 // 3])


def ladder_short_of_1db(inputs):
    path = inputs / "spec" / "compression_low" / "fast_cold" / "compression.raw"
    time, output, drive = stepped_run(LEVELS[:3], 4e-9, 20.0, 0.5, idle=4e-9)
    write_raw(path, {"time": time, "v(rfout)": output, "v(drive_amplitude)": drive,
                     "i(vsupply)": np.full_like(time, -0.02)})


def remove_cells(inputs):
    (inputs / "spec" / "compression_high" / "slow_hot" / "cells.spice").unlink()


def remove_settle_tt(inputs):
    shutil.rmtree(inputs / "spec" / "range_settle" / "tt")


def settle_folder_without_raw(inputs):
    (inputs / "spec" / "range_settle" / "slow_hot").mkdir()


def settle_without_pin(inputs):
    vectors = settle_vectors()
    del vectors[plots.RANGE_PIN]
    write_raw(inputs / "spec" / "range_settle" / "tt" / "range_settle.raw", vectors)


def settle_too_short(inputs):
    write_raw(inputs / "spec" / "range_settle" / "tt" / "range_settle.raw", settle_vectors(stop=240e-9))


def pin_never_falls(inputs):
    write_raw(inputs / "spec" / "range_settle" / "tt" / "range_settle.raw", settle_vectors(fall=1.0))


def remove_band(inputs):
    (inputs / "band_sweep.csv").unlink()


def empty_band(inputs):
    (inputs / "band_sweep.csv").write_text("")


def band_without_column(inputs):
    path = inputs / "band_sweep.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(",".join(line.split(",")[:3]) for line in lines) + "\n")


def band_garbled_number(inputs):
    path = inputs / "band_sweep.csv"
    path.write_text(path.read_text().replace("short,slow_cold,60.0,", "short,slow_cold,6O.0,", 1))


def band_binary(inputs):
    (inputs / "band_sweep.csv").write_bytes(b"range,corner,frequency_ghz,op1db_dbm\n\xff\xfe\x00\x81\n")


def band_extra_field(inputs):
    path = inputs / "band_sweep.csv"
    path.write_text(path.read_text() + "long,tt,60.2,7,8\n")


def band_missing_series(inputs):
    path = inputs / "band_sweep.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("short,fast_cold,")) + "\n")


def band_short_of_64(inputs):
    path = inputs / "band_sweep.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("long,tt,64.0,")) + "\n")


def band_unknown_corner(inputs):
    path = inputs / "band_sweep.csv"
    path.write_text(path.read_text() + "long,nokit_corner,60.0,7\n")


def band_unknown_range(inputs):
    path = inputs / "band_sweep.csv"
    path.write_text(path.read_text() + "medium,tt,60.0,7\n")


def band_repeated_frequency(inputs):
    path = inputs / "band_sweep.csv"
    path.write_text(path.read_text() + "long,slow_hot,60.0,7\n")


def band_not_finite(inputs):
    path = inputs / "band_sweep.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join("long,tt,60.0,nan" if line.startswith("long,tt,60.0,") else line for line in lines) + "\n")


def remove_saturation(inputs):
    (inputs / "spec" / "saturation_low" / "tt" / "saturation.raw").unlink()


def saturation_without_supply(inputs):
    vectors = held_run()
    del vectors["i(vsupply)"]
    write_raw(inputs / "spec" / "saturation" / "fast_cold" / "saturation.raw", vectors)


def remove_edges(inputs):
    (inputs / "band_edges.csv").unlink()


def edges_old_header(inputs):
    path = inputs / "band_edges.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([",".join(plots.BAND_HEADER)] + lines[1:]) + "\n")


def edges_garbled_number(inputs):
    path = inputs / "band_edges.csv"
    path.write_text(path.read_text().replace("long,fast_cold,64,", "long,fast_cold,6A,", 1))


def edges_unknown_corner(inputs):
    path = inputs / "band_edges.csv"
    path.write_text(path.read_text() + "long,nokit_corner,57,6,6\n")


def edges_empty(inputs):
    (inputs / "band_edges.csv").write_text(",".join(plots.EDGES_HEADER) + "\n")


FAULTS = [
    (remove_saturation, "saturation_low/tt/saturation.raw"),
    (saturation_without_supply, "i(vsupply)"),
    (remove_edges, "band_edges.csv"),
    (edges_old_header, "header"),
    (edges_garbled_number, "not a number"),
    (edges_unknown_corner, "nokit_corner"),
    (edges_empty, "no band-edge points"),
    (remove_folder, "sparam_low/slow_cold"),
    (remove_touchstone, "sparam_high/fast_cold/sparam.s2p"),
    (short_sweep, "sparam_high/tt/sparam.s2p"),
    (coarse_sweep, "sparam_low/tt/sparam.s2p: the sweep needs a point every 1 GHz"),
    (remove_compression, "compression_low/slow_hot/compression.raw"),
    (drop_drive, "v(drive_amplitude)"),
    (truncate_compression, "compression_high/slow_cold/compression.raw"),
    (ladder_short_of_1db, "compression_low/fast_cold/compression.raw"),
    (remove_cells, "compression_high/slow_hot/cells.spice"),
    (remove_settle_tt, "range_settle/tt"),
    (settle_folder_without_raw, "range_settle/slow_hot/range_settle.raw"),
    (settle_without_pin, "v(range)"),
    (settle_too_short, "record ends"),
    (pin_never_falls, "range pin"),
    (remove_band, "band_sweep.csv"),
    (empty_band, "header"),
    (band_without_column, "header"),
    (band_garbled_number, "not a number"),
    (band_binary, "band_sweep.csv"),
    (band_extra_field, "5 fields"),
    (band_missing_series, "short range at fast_cold"),
    (band_short_of_64, "long range at tt covers 57 to 63.5 GHz"),
    (band_unknown_corner, "nokit_corner"),
    (band_unknown_range, "medium"),
    (band_repeated_frequency, "distinct frequencies"),
    (band_not_finite, "not a finite number"),
]


@pytest.mark.parametrize("fault, named", FAULTS, ids=[fault.__name__ for fault, _ in FAULTS])
def test_a_fault_stops_the_script(inputs, tmp_path, capsys, fault, named):
    fault(inputs)
    assert run(inputs, tmp_path) == 1
    assert named in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_an_empty_band_leaves_the_band_plot_out(inputs, tmp_path):
    assert plots.main(["--runs", str(inputs / "spec"), "--band", "", "--out", str(tmp_path / "out")]) == 0
    assert not (tmp_path / "out" / "band_sweep.png").exists()
    assert (tmp_path / "out" / "compression.png").exists()
