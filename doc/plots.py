# Draws the datasheet plots in doc/ from a sign-off run and the band-sweep and
# band-edges records.

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.ticker import MultipleLocator

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import compression, rawfile, saturation, sparam

LIMITS = ROOT / "signoff" / "aubade_chirp.limits.toml"
SCRIPT = "doc/plots.py"

COLOURS = {"tt": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:green"}
STYLES = {"long": "-", "short": "--"}
SPARAM_BENCHES = {"long": "sparam_high", "short": "sparam_low"}
COMPRESSION_BENCHES = {"long": "compression_high", "short": "compression_low"}
SATURATION_BENCHES = {"long": "saturation", "short": "saturation_low"}
OP1DB_ROWS = {"long": "op1db_60g_high", "short": "op1db_60g_low"}

# the compression benches as signoff/aubade_chirp.toml runs them
HOLD = 6e-9
GAP = 5e-9

DRIVER_CURRENT = "i(@l.xdut.xopen.xint.lint_feed[i])"
OUTPUT_CURRENT = "i(@l.xdut.xopen.xbalun.lbout_feed[i])"
RANGE_PIN = "v(range)"
SETTLE_VIEW_NS = (-5.0, 45.0)

BAND_HEADER = ["range", "corner", "frequency_ghz", "op1db_dbm"]
EDGES_HEADER = ["range", "corner", "frequency_ghz", "model_op1db_dbm", "transistor_op1db_dbm"]
BAND_GHZ = sparam.BAND_GHZ

# S21 and S11 close to the band, on a linear axis
NEAR_BAND_GHZ = (50.0, 70.0)
NEAR_BAND_STEP_GHZ = 1.0

SIZE = (7.0, 4.2)
TRIPLE = (10.0, 4.2)
TALL = (7.0, 6.0)
WIDE = (9.5, 6.0)
DPI = 110


class PlotError(Exception):
    pass


# inputs

def specification(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read the limits {path}: {error}") from error
    corners = {corner.get("name"): corner.get("vdd") for corner in limits.get("corner", [])}
    if list(corners) != list(COLOURS) or not all(isinstance(vdd, (int, float)) for vdd in corners.values()):
        raise PlotError(f"{path} gives the corners {list(corners)}, the plots know {list(COLOURS)}")
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    op1db = {}
    for range_name, row_name in OP1DB_ROWS.items():
        if not isinstance(rows.get(row_name, {}).get("min"), (int, float)):
            raise PlotError(f"{path} has no lower limit in row {row_name}")
        op1db[range_name] = float(rows[row_name]["min"])
    return corners, op1db


def run_folder(runs, bench, corner):
    folder = Path(runs) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"missing run folder {folder}")
    return folder


def run_file(folder, name):
    path = folder / name
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    return path


def read_raw(path, names):
    try:
        data = rawfile.read(path)
        return {name: rawfile.vector(data, name) for name in names}
    except rawfile.RawFileError as error:
        raise PlotError(f"{path}: {error}") from error


def netlist(folders):
    """What the run simulated, from the cells.spice that signoff leaves in every folder."""
    kinds = set()
    for folder in folders:
        text = run_file(folder, "cells.spice").read_text(errors="replace")
        extracted = {line[2:].split(",")[0].strip() for line in text.splitlines()
                     if line.startswith("* ") and ", extracted" in line}
        kinds.add(frozenset(extracted & {"driver_stage", "output_stage"}))
    if kinds == {frozenset({"driver_stage", "output_stage"})}:
        return "extracted stages"
    if kinds == {frozenset()}:
        return "schematic stages"
    return "mixed schematic and extracted stages"


def corner_words(corners):
    if list(corners) == list(COLOURS):
        return "four corners"
    if len(corners) == 1:
        return f"{corners[0]} only"
    return ", ".join(corners[:-1]) + " and " + corners[-1]


def near_band(path, network):
    """Frequency (GHz), S21 and S11 (dB) of one sweep from 50 to 70 GHz."""
    low, high = NEAR_BAND_GHZ
    frequency = network.f / 1e9
    inside = (frequency >= low - 1e-6) & (frequency <= high + 1e-6)
    shown = frequency[inside]
    if (len(shown) < 2 or shown[0] > low + NEAR_BAND_STEP_GHZ or shown[-1] < high - NEAR_BAND_STEP_GHZ
            or np.max(np.diff(shown)) > NEAR_BAND_STEP_GHZ + 1e-6):
        raise PlotError(f"{path}: the sweep needs a point every {NEAR_BAND_STEP_GHZ:g} GHz "
                        f"from {low:g} to {high:g} GHz")
    return shown, sparam.db(network.s[inside, 1, 0]), sparam.db(network.s[inside, 0, 0])


def load_sparams(runs, corners):
    networks, near, folders = {}, {}, []
    for range_name, bench in SPARAM_BENCHES.items():
        for corner in corners:
            folder = run_folder(runs, bench, corner)
            path = run_file(folder, "sparam.s2p")
            try:
                network = sparam.load(path)
            except sparam.SparamError as error:
                raise PlotError(f"{path}: {error}") from error
            networks[range_name, corner] = network
            near[range_name, corner] = near_band(path, network)
            folders.append(folder)
    return networks, near, netlist(folders)


def compression_levels(path, vdd):
    vectors = read_raw(path, ["time", "v(rfout)", "v(drive_amplitude)", "i(vsupply)"])
    try:
        return compression.analyse(
            vectors["time"], vectors["v(rfout)"], vectors["v(drive_amplitude)"],
            supply_power=-vdd * vectors["i(vsupply)"],
            hold=HOLD, gap=GAP)
    except compression.CompressionError as error:
        raise PlotError(f"{path}: {error}") from error


def load_compression(runs, corners):
    figures, folders = {}, []
    for range_name, bench in COMPRESSION_BENCHES.items():
        for corner, vdd in corners.items():
            folder = run_folder(runs, bench, corner)
            figures[range_name, corner] = compression_levels(
                run_file(folder, "compression.raw"), vdd)
            folders.append(folder)
    return figures, netlist(folders)


def load_saturation(runs, corners):
    """Output power and PAE at the rated drive, for each range and corner."""
    figures, folders = {}, []
    for range_name, bench in SATURATION_BENCHES.items():
        for corner in corners:
            folder = run_folder(runs, bench, corner)
            path = run_file(folder, "saturation.raw")
            try:
                figures[range_name, corner] = saturation.analyse(rawfile.read(path))
            except (saturation.SaturationError, compression.CompressionError, rawfile.RawFileError,
                    ValueError) as error:
                raise PlotError(f"{path}: {error}") from error
            folders.append(folder)
    return figures, netlist(folders)


def toggles(path, time, pin):
    """Times of the one rising and the one falling edge of the range pin."""
    level = 0.5 * float(np.max(pin))
    high = pin > level
    edges = np.flatnonzero(np.diff(high.astype(int)))
    if level <= 0.1 or len(edges) != 2 or not high[edges[0] + 1] or high[edges[1] + 1]:
        raise PlotError(f"{path}: the range pin does not rise once and fall once")
    return [float(time[edge + 1]) for edge in edges]


def load_settle(runs, corners):
    """Every corner whose range_settle folder exists, tt among them."""
    present = [corner for corner in corners if (Path(runs) / "range_settle" / corner).is_dir()]
    if "tt" not in present:
        raise PlotError(f"missing run folder {Path(runs) / 'range_settle' / 'tt'}")
    records, folders = {}, []
    for corner in present:
        folder = run_folder(runs, "range_settle", corner)
        path = run_file(folder, "range_settle.raw")
        vectors = read_raw(path, ["time", DRIVER_CURRENT, OUTPUT_CURRENT, RANGE_PIN])
        time = vectors["time"]
        edges = toggles(path, time, vectors[RANGE_PIN])

        # both views must lie inside the record
        if edges[0] + SETTLE_VIEW_NS[0] * 1e-9 < time[0] or edges[1] + SETTLE_VIEW_NS[1] * 1e-9 > time[-1]:
            raise PlotError(f"{path}: the record ends before {SETTLE_VIEW_NS[1]:g} ns after a range toggle")
        records[corner] = {"time": time, "edges": edges, "pin": vectors[RANGE_PIN],
                           "driver": vectors[DRIVER_CURRENT], "output": vectors[OUTPUT_CURRENT]}
        folders.append(folder)
    return records, netlist(folders)


def load_band(path, corners):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing band-sweep record {path}")
    series = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header is None or [name.strip() for name in header] != BAND_HEADER:
                raise PlotError(f"{path}: the header must be {','.join(BAND_HEADER)}, not {header}")
            for row in reader:
                where = f"{path}, line {reader.line_num}"
                if not row or all(not field.strip() for field in row):
                    continue
                if len(row) != len(BAND_HEADER):
                    raise PlotError(f"{where}: {len(row)} fields where the header has {len(BAND_HEADER)}")
                range_name, corner = row[0].strip(), row[1].strip()
                if range_name not in STYLES:
                    raise PlotError(f"{where}: range {range_name!r} is neither long nor short")
                if corner not in corners:
                    raise PlotError(f"{where}: unknown corner {corner!r}")
                try:
                    point = (float(row[2]), float(row[3]))
                except ValueError:
                    raise PlotError(f"{where}: not a number in {row}") from None
                if not all(math.isfinite(value) for value in point):
                    raise PlotError(f"{where}: not a finite number in {row}")
                series.setdefault((range_name, corner), []).append(point)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"{path}: {error}") from error

    for range_name in STYLES:
        for corner in corners:
            if (range_name, corner) not in series:
                raise PlotError(f"{path}: no rows for the {range_name} range at {corner}")
            points = sorted(series[range_name, corner])
            frequency = np.array([point[0] for point in points])
            if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
                raise PlotError(f"{path}: the {range_name} range at {corner} needs two or more distinct frequencies")
            if frequency[0] > BAND_GHZ[0] + 1e-6 or frequency[-1] < BAND_GHZ[1] - 1e-6:
                raise PlotError(
                    f"{path}: the {range_name} range at {corner} covers {frequency[0]:g} to "
                    f"{frequency[-1]:g} GHz, not {BAND_GHZ[0]:g} to {BAND_GHZ[1]:g} GHz")
            series[range_name, corner] = (frequency, np.array([point[1] for point in points]))
    return series


def load_edges(path, corners):
    """Transistor OP1dB at the band edges: (range, corner) -> [(GHz, dBm)]."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing band-edges record {path}")
    points = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header is None or [name.strip() for name in header] != EDGES_HEADER:
                raise PlotError(f"{path}: the header must be {','.join(EDGES_HEADER)}, not {header}")
            for row in reader:
                where = f"{path}, line {reader.line_num}"
                if not row or all(not field.strip() for field in row):
                    continue
                if len(row) != len(EDGES_HEADER):
                    raise PlotError(f"{where}: {len(row)} fields where the header has {len(EDGES_HEADER)}")
                range_name, corner = row[0].strip(), row[1].strip()
                if range_name not in STYLES:
                    raise PlotError(f"{where}: range {range_name!r} is neither long nor short")
                if corner not in corners:
                    raise PlotError(f"{where}: unknown corner {corner!r}")
                try:
                    frequency, transistor = float(row[2]), float(row[4])
                except ValueError:
                    raise PlotError(f"{where}: not a number in {row}") from None
                if not (math.isfinite(frequency) and math.isfinite(transistor)):
                    raise PlotError(f"{where}: not a finite number in {row}")
                points.setdefault((range_name, corner), []).append((frequency, transistor))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"{path}: {error}") from error
    if not points:
        raise PlotError(f"{path}: no band-edge points")
    return {key: sorted(value) for key, value in points.items()}


# drawing

def finish(figure, handles, text):
    figure.legend(handles=handles, loc="upper center", ncol=len(handles), fontsize=7, frameon=False,
                  handlelength=2.4, columnspacing=1.2)
    figure.text(0.01, 0.01, f"{text} ({SCRIPT})", fontsize=7, color="0.4", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 0.95))


def key(corners, extra=()):
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in corners]
    handles += list(extra)
    return handles


def range_key():
    return [Line2D([], [], color="0.3", linestyle=STYLES[name], label=f"{name} range") for name in STYLES]


def draw_sparams(networks, near, corners, source):
    # near the band on the left, the whole sweep on the right
    figure = plt.figure(figsize=WIDE)
    grid = figure.add_gridspec(6, 2, width_ratios=(1, 1.25))
    near_s21 = figure.add_subplot(grid[0:3, 0])
    near_s11 = figure.add_subplot(grid[3:6, 0], sharex=near_s21)
    axes = [figure.add_subplot(grid[0:2, 1])]
    axes += [figure.add_subplot(grid[rows, 1], sharex=axes[0]) for rows in (slice(2, 4), slice(4, 6))]
    for axis in [near_s21, near_s11] + axes:
        axis.axvspan(*BAND_GHZ, color="0.88", linewidth=0)
        axis.grid(True, which="both", linewidth=0.3, color="0.8")
    for (range_name, corner), network in networks.items():
        style = {"color": COLOURS[corner], "linestyle": STYLES[range_name], "linewidth": 1.0}
        frequency = network.f / 1e9
        axes[0].plot(frequency, sparam.db(network.s[:, 1, 0]), **style)
        axes[1].plot(frequency, sparam.db(network.s[:, 0, 0]), **style)
        axes[2].plot(frequency, sparam.mu(network), **style)
        near_frequency, near_transmission, near_reflection = near[range_name, corner]
        near_s21.plot(near_frequency, near_transmission, **style)
        near_s11.plot(near_frequency, near_reflection, **style)

    # The far skirts of S21 and the peaks of mu would flatten the band, so both
    # are clipped. The clip never hides S11 above 0 dB or mu under 1.
    top = max(float(np.max(sparam.db(network.s[:, 1, 0]))) for network in networks.values())
    axes[0].set_ylim(-40, 10 * math.ceil(top / 10 + 0.2))
    reflection = max(float(np.max(sparam.db(network.s[:, 0, 0]))) for network in networks.values())
    axes[1].set_ylim(top=max(0.0, reflection + 1.0))
    least = min(float(np.min(sparam.mu(network))) for network in networks.values())
    axes[2].axhline(1.0, color="0.3", linewidth=0.8, linestyle=":")
    axes[2].set_ylim(min(0.9, least - 0.1), 3.0)

    axes[0].set_ylabel("S21 (dB)")
    axes[1].set_ylabel("S11 (dB)")
    axes[2].set_ylabel("mu")
    axes[2].set_xscale("log")
    axes[2].set_xlim(sparam.SWEEP_GHZ)
    axes[2].set_xlabel("Frequency (GHz)")
    for axis in axes[:2]:
        axis.tick_params(labelbottom=False)
    near_s21.set_ylabel("S21 (dB)")
    near_s11.set_ylabel("S11 (dB)")
    near_s11.set_xlim(NEAR_BAND_GHZ)
    near_s11.xaxis.set_major_locator(MultipleLocator(5))
    near_s11.set_xlabel("Frequency (GHz)")
    near_s21.tick_params(labelbottom=False)
    finish(figure, key(corners, range_key()), source)
    return figure


def draw_compression(figures, rated, corners, source):
    figure, (power, gain, efficiency) = plt.subplots(1, 3, sharex=True, figsize=TRIPLE)
    for (range_name, corner), result in figures.items():
        style = {"color": COLOURS[corner], "linestyle": STYLES[range_name], "linewidth": 1.0,
                 "marker": ".", "markersize": 3}
        levels = result["levels"]
        available = [level["pin"] for level in levels]
        power.plot(available, [level["pout"] for level in levels], **style)
        gain.plot(available, [level["gain"] for level in levels], **style)
        efficiency.plot(available, [level["pae"] for level in levels], **style)
        marker = {"color": COLOURS[corner], "marker": "o", "markersize": 5, "fillstyle": "none"}
        power.plot(result["ip1db_dbm"], result["op1db_dbm"], **marker)
        gain.plot(result["ip1db_dbm"], result["gain_ss_db"] - 1.0, **marker)
        efficiency.plot(result["ip1db_dbm"], result["pae_percent"], **marker)
    for (range_name, corner), result in rated.items():
        marker = {"color": COLOURS[corner], "marker": "x" if range_name == "long" else "+", "markersize": 7,
                  "linestyle": "none"}
        power.plot(result["drive_dbm"], result["pout_dbm"], **marker)
        efficiency.plot(result["drive_dbm"], result["pae_percent"], **marker)

    for axis in (power, gain, efficiency):
        axis.grid(True, linewidth=0.3, color="0.8")
        axis.set_xlabel("Available input power (dBm)")
    power.set_ylabel("Output power (dBm)")
    gain.set_ylabel("Gain (dB)")
    efficiency.set_ylabel("PAE (%)")
    point = Line2D([], [], color="0.3", marker="o", fillstyle="none", linestyle="none", label="OP1dB")
    held = [Line2D([], [], color="0.3", marker=marker, linestyle="none", label=f"rated drive, {name} range")
            for marker, name in (("x", "long"), ("+", "short"))]
    finish(figure, key(corners, range_key() + [point] + held), source)
    return figure


def draw_band(series, edges, corners, limits, source):
    figure, axis = plt.subplots(figsize=SIZE)
    for (range_name, corner), (frequency, op1db) in series.items():
        axis.plot(frequency, op1db, color=COLOURS[corner], linestyle=STYLES[range_name], linewidth=1.2)
    for (range_name, corner), points in edges.items():
        axis.plot([point[0] for point in points], [point[1] for point in points], color=COLOURS[corner],
                  marker="D" if range_name == "long" else "s", markersize=5, linestyle="none")
    for range_name, limit in limits.items():
        axis.axhline(limit, color="0.5", linestyle=STYLES[range_name], linewidth=0.8)
        axis.annotate(f"{range_name} range limit, {limit:g} dBm", (BAND_GHZ[1], limit),
                      xytext=(-4, 3), textcoords="offset points", ha="right", fontsize=7, color="0.4")
    axis.set_xlim(BAND_GHZ[0] - 0.3, BAND_GHZ[1] + 0.3)
    axis.grid(True, linewidth=0.3, color="0.8")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("OP1dB (dBm)")
    point = Line2D([], [], color="0.3", marker="D", linestyle="none", label="transistors, long range")
    finish(figure, key(corners, range_key() + [point]), source)
    return figure


def draw_settle(records, source):
    figure, axes = plt.subplots(3, 2, sharex="col", sharey="row", figsize=TALL,
                                gridspec_kw={"height_ratios": (1, 2, 2)})
    titles = ("Long to short range", "Short to long range")
    for column, title in enumerate(titles):
        axes[0, column].set_title(title, fontsize=9)
        for corner, record in records.items():
            after = (record["time"] - record["edges"][column]) * 1e9
            shown = (after >= SETTLE_VIEW_NS[0]) & (after <= SETTLE_VIEW_NS[1])
            style = {"color": COLOURS[corner], "linewidth": 1.0}
            axes[0, column].plot(after[shown], record["pin"][shown], **style)
            axes[1, column].plot(after[shown], 1e3 * record["driver"][shown], **style)
            axes[2, column].plot(after[shown], 1e3 * record["output"][shown], **style)
        axes[2, column].set_xlabel("Time after the toggle (ns)")
        axes[2, column].set_xlim(SETTLE_VIEW_NS)
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3, color="0.8")
    axes[0, 0].set_ylabel("Range pin (V)")
    axes[1, 0].set_ylabel("Driver (mA)")
    axes[2, 0].set_ylabel("Output stage (mA)")
    finish(figure, key(list(records)), source)
    return figure


def shown_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "aubade_chirp" / "spec"),
                        help="the spec folder of a finished sign-off run")
    parser.add_argument("--band", default=str(ROOT / "doc" / "records" / "band_sweep.csv"),
                        help="the band-sweep record of the behavioural model; '' leaves band_sweep.png as it is")
    parser.add_argument("--edges", default=str(ROOT / "doc" / "records" / "band_edges.csv"),
                        help="the band-edges record: transistor OP1dB at the band edges")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="where the PNG files go")
    arguments = parser.parse_args(argv)

    # Every input is read and checked before the first file is written, so a
    # fault never leaves a mix of old and new plots.
    try:
        corners, limits = specification()
        if not Path(arguments.runs).is_dir():
            raise PlotError(f"missing run folder {arguments.runs}")
        networks, near, sparam_netlist = load_sparams(arguments.runs, list(corners))
        levels, compression_netlist = load_compression(arguments.runs, corners)
        rated, saturation_netlist = load_saturation(arguments.runs, list(corners))
        records, settle_netlist = load_settle(arguments.runs, list(corners))
        if arguments.band:
            series = load_band(arguments.band, list(corners))
            edges = load_edges(arguments.edges, list(corners))
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    everywhere = corner_words(list(corners))
    figures = {
        "s_parameters.png": draw_sparams(
            networks, near, corners, f"sparam_high and sparam_low, {sparam_netlist}, {everywhere}"),
        "compression.png": draw_compression(
            levels, rated, corners,
            f"compression_high and compression_low, {compression_netlist}; the rated drive from saturation "
            f"and saturation_low, {saturation_netlist}; {everywhere}"),
        "range_settle.png": draw_settle(
            records, f"range_settle, {settle_netlist}, {corner_words(list(records))}"),
    }
    if arguments.band:
        figures["band_sweep.png"] = draw_band(
            series, edges, corners, limits,
            f"lines: {shown_path(arguments.band)}, behavioural model, {everywhere}; points: "
            f"{shown_path(arguments.edges)}, extracted stages, {corner_words([c for c in corners if any(k[1] == c for k in edges)])}")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        figure.savefig(out / name, dpi=DPI)
        plt.close(figure)
        print(f"wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
