# Writes the figure tables of README.md and doc/datasheet.md from one sign-off
# run of signoff/aubade_chirp.toml and the band records, between the marker
# lines <!-- figures.py:NAME --> and <!-- figures.py:end -->, so that every
# figure of a table comes from the run that its note names.

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "aubade_chirp.toml"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class FiguresError(Exception):
    pass


# inputs

def rows_of(config=CONFIG):
    """The rows of the configuration and its includes, locked rows first."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    include = data.get("include")
    if include:
        rows += rows_of(ROOT / include)
    for row in data.get("spec", []):
        rows.append(dict(row, locked=include is None))
    return rows


def values_of(runs):
    """(row, where) -> value from the run's values.csv."""
    path = Path(runs) / "values.csv"
    if not path.is_file():
        raise FiguresError(f"missing {path}")
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                values[entry["row"], entry["where"]] = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise FiguresError(f"{path}: unreadable line {entry}") from None
    return values


def printed(folder):
    """name -> [values] printed by one run (deck, post and command logs)."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise FiguresError(f"no log in {folder}")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def figure(runs, bench, corner, name, reduce=max):
    folder = Path(runs) / bench / corner
    if not folder.is_dir():
        raise FiguresError(f"missing run folder {folder}")
    found = printed(folder).get(name)
    if not found:
        raise FiguresError(f"{folder} printed no {name}")
    return reduce(found)


def band_minimum(path):
    """(range, corner) -> least model OP1dB over the band, from the band-sweep record."""
    least = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            key = (entry["range"], entry["corner"])
            least[key] = min(least.get(key, float("inf")), float(entry["op1db_dbm"]))
    return least


def band_edges(path):
    """corner -> [(GHz, model, transistor)] from the band-edges record."""
    edges = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            edges.setdefault(entry["corner"], []).append(
                (float(entry["frequency_ghz"]), float(entry["model_op1db_dbm"]), float(entry["transistor_op1db_dbm"])))
    return edges


# tables

def number(value, digits):
    text = f"{value:.{digits}f}"
    return "0" if float(text) == 0 and digits == 0 else text


def digits_for(row):
    unit = row.get("unit", "")
    return {"dBm": 2, "dB": 2, "mW": 1, "V": 2, "mV": 1, "ns": 1, "degrees": 1, "GHz": 2}.get(unit, 3)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = ", ".join(parts)
    if row.get("corners"):
        text += f" ({', '.join(row['corners'])})"
    return text


def kind_of(row):
    if row.get("stretch"):
        return "stretch"
    return "specification" if row["locked"] else "project"


def statuses_of(runs):
    """about -> signoff's status word of each row (met, missed, not measured), from the run's table.md.

    signoff adds 'on the schematic' to every row while a cell of the bench,
    here the bias mirror, is not drawn; the README says so once.
    """
    path = Path(runs) / "table.md"
    if not path.is_file():
        raise FiguresError(f"missing {path}")
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise FiguresError(f"{path}: unreadable line {line!r}")
        statuses[cells[0].replace(r"\|", "|")] = cells[7].replace(" on the schematic", "")
    return statuses


# Rows whose bench prints the row's figure once for each case it runs: the
# results table gives the worst printed at each corner, as the datasheet does,
# with signoff's status. range_settle prints the settling time of each stage in
# both directions.
PRINTED_WORST = {"range_settling"}


def results_table(runs):
    """Every row of the configuration with its worst value at each corner where it is bound, and signoff's status."""
    values = values_of(runs)
    statuses = statuses_of(runs)
    lines = ["| Row | Kind | Limit | tt | slow_hot | slow_cold | fast_cold | Bench | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows_of():
        name, digits = row["name"], digits_for(row)
        cells = []
        for corner in CORNERS:
            if name in PRINTED_WORST:
                bench, printed_name = row["figure"].split(".")
                bound = corner in (row.get("corners") or CORNERS)
                worst = figure(runs, bench, corner, printed_name, max if "max" in row else min) if bound else None
                cells.append("" if worst is None else number(worst, digits))
                continue
            found = [(where, value) for (row_name, where), value in values.items()
                     if row_name == name and (where == corner or where.startswith(corner + " "))]
            if not found:
                cells.append("")
                continue
            numbers = [value for _, value in found]
            if len(found) == 1:
                cells.append(number(numbers[0], digits))
            elif row.get("samples"):
                cells.append(f"{number(min(numbers), digits)} to {number(max(numbers), digits)} ({len(numbers)} samples)")
            else:
                worst = max(numbers) if "max" in row else min(numbers)
                where = next(where for where, value in found if value == worst)
                cells.append(f"{number(worst, digits)} at {where.split(' ', 1)[1].replace('000000000.0', ' GHz').replace('freq=', '')} "
                             f"(worst of {len(numbers)})")
        if not any(cells):
            raise FiguresError(f"the run holds no value of row {name}")
        about = row.get("about", name)
        if about not in statuses:
            raise FiguresError(f"the run's table has no status for row {name}")
        lines.append(f"| {about} | {kind_of(row)} | {limit_text(row)} | " + " | ".join(cells) + f" | {row['figure'].split('.')[0]} | {statuses[about]} |")
    return lines


# The saturation benches step 0.5 ps, and their figures do not converge: finer
# steps and tighter tolerances raise the CB base fall and the Vcb peak.
RATED = "0.5 ps steps, not converged"

# (parameter, conditions, [(bench, name)], reduce within a run and across benches, unit, digits)
DATASHEET = [
    ("Small-signal gain S21", "60 GHz, long range", [("sparam_high", "s21_60g_db")], min, "dB", 2),
    ("Small-signal gain S21", "60 GHz, short range", [("sparam_low", "s21_60g_db")], min, "dB", 2),
    ("Half the S21 spread", "57 to 64 GHz, long range", [("sparam_high", "s21_flatness_db")], max, "dB", 2),
    ("Half the S21 spread", "57 to 64 GHz, short range", [("sparam_low", "s21_flatness_db")], max, "dB", 2),
    ("Largest S11", "57 to 64 GHz, long range", [("sparam_high", "s11_band_max_db")], max, "dB", 2),
    ("Largest S11", "57 to 64 GHz, short range", [("sparam_low", "s11_band_max_db")], max, "dB", 2),
    ("Least mu", "1 to 200 GHz, both ranges", [("sparam_high", "mu_min"), ("sparam_low", "mu_min")], min, "", 3),
    ("Output power at 1 dB compression", "60 GHz, long range", [("compression_high", "op1db_dbm")], min, "dBm", 2),
    ("Output power at 1 dB compression", "60 GHz, short range", [("compression_low", "op1db_dbm")], min, "dBm", 2),
    ("Power-added efficiency at OP1dB", "60 GHz, long range", [("compression_high", "pae_percent")], min, "%", 1),
    ("Power-added efficiency at OP1dB", "60 GHz, short range", [("compression_low", "pae_percent")], min, "%", 1),
    ("Output power at the rated input", "-10 dBm available, 60 GHz, long range, " + RATED, [("saturation", "pout_dbm")], min, "dBm", 2),
    ("Output power at the rated input", "-10 dBm available, 60 GHz, short range, " + RATED, [("saturation_low", "pout_dbm")], min, "dBm", 2),
    ("DC power at the rated input", "-10 dBm available, 60 GHz, long range, " + RATED, [("saturation", "dc_power_mw")], max, "mW", 1),
    ("DC power at the rated input", "-10 dBm available, 60 GHz, short range, " + RATED, [("saturation_low", "dc_power_mw")], max, "mW", 1),
    ("Power-added efficiency at the rated input", "-10 dBm available, 60 GHz, long range, " + RATED, [("saturation", "pae_percent")], min, "%", 1),
    ("Power-added efficiency at the rated input", "-10 dBm available, 60 GHz, short range, " + RATED, [("saturation_low", "pae_percent")], min, "%", 1),
    ("Transient small-signal gain", "60 GHz, long range", [("compression_high", "gain_ss_db")], min, "dB", 2),
    ("Driver compression at the chain's OP1dB", "60 GHz, long range", [("compression_high", "driver_compression_db")], max, "dB", 2),
    ("Driver compression at the chain's OP1dB", "60 GHz, short range", [("compression_low", "driver_compression_db")], max, "dB", 2),
    ("Supply power, no drive", "long range", [("idle_high", "power_mw")], max, "mW", 1),
    ("Supply power, no drive", "short range", [("idle_low", "power_mw")], max, "mW", 1),
    ("Largest supply power up to OP1dB", "long range", [("compression_high", "supply_mw")], max, "mW", 1),
    ("Largest supply power up to OP1dB", "short range", [("compression_low", "supply_mw")], max, "mW", 1),
    ("Driver collector current", "long range, no drive", [("idle_high", "driver_ma")], max, "mA", 2),
    ("Output-stage collector current", "long range, no drive", [("idle_high", "output_ma")], max, "mA", 2),
    ("Short-range current over long-range current", "the stage farther from 0.5", [("range_settle", "short_to_long_ratio")],
     lambda found: max(found, key=lambda value: abs(value - 0.5)), "", 3),
    ("Settling within 2% after a range toggle", "slowest stage, both directions", [("range_settle", "settle_ns")], max, "ns", 1),
    ("Mirror loop phase margin", "least of both ranges", [("loop_gain", "phase_margin_deg")], min, "degrees", 1, "mirror schematic"),
    ("Mirror loop gain margin", "least of both ranges", [("loop_gain", "gain_margin_db")], min, "dB", 1, "mirror schematic"),
    ("Largest Q of a ring after a kick", "both ranges", [("kick_high", "ring_q"), ("kick_low", "ring_q")], max, "", 1),
    ("Driver amplitude imbalance", "60 GHz, long range", [("imbalance", "driver_amplitude_db")], max, "dB", 2),
    ("Driver phase imbalance", "60 GHz, long range", [("imbalance", "driver_phase_deg")], max, "degrees", 2),
    ("Output-stage amplitude imbalance", "60 GHz, long range", [("imbalance", "output_amplitude_db")], max, "dB", 2),
    ("Output-stage phase imbalance", "60 GHz, long range", [("imbalance", "output_phase_deg")], max, "degrees", 2),
    ("Peak output CB collector-base voltage", "first level past OP1dB, long range", [("compression_high", "out_cb_vcb_peak_v")], max, "V", 2),
    ("Peak output CB collector-base voltage", "-10 dBm available, 50 ohm, long range, " + RATED, [("saturation", "out_cb_vcb_peak_v")], max, "V", 2),
    ("Peak output CB collector-base voltage", "-10 dBm available, 50 ohm, short range, " + RATED, [("saturation_low", "out_cb_vcb_peak_v")], max, "V", 2),
    ("Output CB base fall", "-10 dBm available, 50 ohm, long range, " + RATED, [("saturation", "out_cb_sag_mv")], max, "mV", 1),
    ("Output CB base fall", "-10 dBm available, 50 ohm, short range, " + RATED, [("saturation_low", "out_cb_sag_mv")], max, "mV", 1),
    ("Centre of the output stage's fitted band-pass", "its block run", [("output_band", "output_model_center_ghz")], max, "GHz", 2),
    ("Model against transistors, OP1dB", "60 GHz, long range", [("model_agreement", "op1db_error_db")], max, "dB", 2),
]


def datasheet_table(runs, band, edges):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Run |", "|---|---|---|---|---|---|---|"]
    for parameter, conditions, sources, reduce, unit, digits, *netlist in DATASHEET:
        per_corner = {corner: reduce([figure(runs, bench, corner, name, reduce) for bench, name in sources])
                      for corner in CORNERS}
        benches = " and ".join(dict.fromkeys(bench for bench, _ in sources))
        netlist = netlist[0] if netlist else "model and extracted" if benches == "model_agreement" else "extracted"
        lines.append(f"| {parameter} | {conditions} | {number(min(per_corner.values()), digits)} | "
                     f"{number(per_corner['tt'], digits)} | {number(max(per_corner.values()), digits)} | {unit} | "
                     f"{benches}, {netlist} |")

    # rated drive into 3:1 at fast_cold, every phase and frequency of the run
    vswr = {folder.name: printed(folder) for folder in sorted((Path(runs) / "saturation_vswr").glob("*"))}
    folders = [name for name in vswr if name.startswith("fast_cold")]
    if not folders:
        raise FiguresError(f"no saturation_vswr run at fast_cold in {runs}")
    peaks = [max(vswr[name]["out_cb_vcb_peak_v"]) for name in folders]
    falls = [max(vswr[name]["out_cb_sag_mv"]) for name in folders]
    # and at 90 degrees at every corner
    worst = {}
    for corner in CORNERS:
        found = [name for name in vswr if name.startswith(corner) and "phase_90" in name]
        if not found:
            raise FiguresError(f"no saturation_vswr run at 90 degrees at {corner} in {runs}")
        worst[corner] = max(max(vswr[name]["out_cb_sag_mv"]) for name in found)
    lines.append(f"| Peak output CB collector-base voltage | -10 dBm available into 3:1, four phases at 57, 60 "
                 f"and 64 GHz, long range, fast_cold, {RATED} | {number(min(peaks), 2)} | | {number(max(peaks), 2)} | V | "
                 f"saturation_vswr, extracted, {len(folders)} runs |")
    lines.append(f"| Output CB base fall | -10 dBm available into 3:1, four phases at 57, 60 and 64 GHz, "
                 f"long range, fast_cold, {RATED} | {number(min(falls), 1)} | | {number(max(falls), 1)} | mV | "
                 f"saturation_vswr, extracted, {len(folders)} runs |")
    lines.append(f"| Output CB base fall | -10 dBm available into 3:1 at 90 degrees, worst of 57, 60 and 64 GHz, long range, {RATED} | "
                 f"{number(min(worst.values()), 1)} | {number(worst['tt'], 1)} | {number(max(worst.values()), 1)} | mV | "
                 f"saturation_vswr, extracted |")

    # the band, from the records that describe this version (an empty path leaves one out)
    least = band_minimum(band) if band else {}
    for range_name in ("long", "short") if band else ():
        values = {corner: least[range_name, corner] for corner in CORNERS}
        lines.append(f"| Least OP1dB from 57 to 64 GHz | {range_name} range, behavioural model | "
                     f"{number(min(values.values()), 2)} | {number(values['tt'], 2)} | "
                     f"{number(max(values.values()), 2)} | dBm | make band-sweep, model fitted to the extracted stages |")
    if not edges:
        return lines
    points = band_edges(edges)
    transistor = [point[2] for corner in points for point in points[corner]]
    where = ", ".join(f"{corner} {ghz:g} GHz {value:.2f}" for corner in points for ghz, _, value in points[corner])
    lines.append(f"| OP1dB at the band edges | long range, transistors ({where} dBm) | {number(min(transistor), 2)} | | "
                 f"{number(max(transistor), 2)} | dBm | make band-edges, extracted |")
    errors = [abs(model - value) for corner in points for _, model, value in points[corner]]
    lines.append(f"| Model against transistors at the band edges | long range, 57 and 64 GHz, "
                 f"{' and '.join(points)} | {number(min(errors), 2)} | | {number(max(errors), 2)} | dB | "
                 f"make band-edges, model and extracted |")
    return lines


# the HBT groups of the breakdown table: (label, figure)
BREAKDOWN = [
    ("output CB", "Vce", "out_cb_vce_peak_v"), ("output CB", "Vcb", "out_cb_vcb_peak_v"),
    ("output CE", "Vce", "out_ce_vce_peak_v"), ("output CE", "Vcb", "out_ce_vcb_peak_v"),
    ("driver CB", "Vce", "drv_cb_vce_peak_v"), ("driver CB", "Vcb", "drv_cb_vcb_peak_v"),
    ("driver CE", "Vce", "drv_ce_vce_peak_v"),
    ("mirror beta helper", "Vce", "mirror_helper_vce_peak_v"), ("mirror cascode", "Vce", "mirror_cascode_vce_peak_v"),
]


def breakdown_table(runs):
    lines = ["| Devices | Peak (V) | tt | slow_hot | slow_cold | fast_cold |", "|---|---|---|---|---|---|"]
    for devices, quantity, name in BREAKDOWN:
        cells = [number(figure(runs, "saturation", corner, name), 2) for corner in CORNERS]
        lines.append(f"| {devices} | {quantity} | " + " | ".join(cells) + " |")
    return lines


def replace_section(text, name, lines, note, path):
    begin, end = f"<!-- figures.py:{name} -->", "<!-- figures.py:end -->"
    start = text.find(begin)
    if start < 0:
        raise FiguresError(f"{path} has no marker {begin}")
    stop = text.find(end, start)
    if stop < 0:
        raise FiguresError(f"{path}: the section {name} has no end marker")
    body = "\n".join(lines) + f"\n\n{note}\n"
    return text[:start] + begin + "\n" + body + text[stop:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the figure tables of README.md and doc/datasheet.md.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "aubade_chirp" / "spec"),
                        help="the spec folder of a whole sign-off run of signoff/aubade_chirp.toml")
    parser.add_argument("--run-name", required=True,
                        help="words that name the run, e.g. 'the clean-clone CI run of commit abc1234'")
    parser.add_argument("--band", default=str(ROOT / "doc" / "records" / "band_sweep.csv"),
                        help="the band-sweep record, or '' where it does not describe this version")
    parser.add_argument("--edges", default=str(ROOT / "doc" / "records" / "band_edges.csv"),
                        help="the band-edges record, or '' where it does not describe this version")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args(argv)
    note = f"(Written by doc/figures.py from {arguments.run_name}.)"
    try:
        sections = {
            arguments.readme: [("results", results_table(arguments.runs)),
                               ("breakdown", breakdown_table(arguments.runs))],
            arguments.datasheet: [("datasheet", datasheet_table(arguments.runs, arguments.band, arguments.edges))],
        }
        texts = {}
        for path, tables in sections.items():
            text = Path(path).read_text()
            for name, lines in tables:
                text = replace_section(text, name, lines, note, path)
            texts[path] = text
    except (FiguresError, OSError, KeyError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        Path(path).write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
