"""What each sign-off simulation of a CI run cost, and how the rows of two CI runs compare.

The cost comes from the statistics that ngspice prints with rusage after each
analysis (every bench deck and every deck of the model bench ends its
analysis with one), the simulated time from each transient's raw file. The
comparison joins every row of every configuration at each place where it was
measured, as the runs' spec/values.csv list them.
"""

import argparse
import csv
import json
import math
import re
import struct
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from record import version

STATISTICS = {
    "iterations": re.compile(r"^Transient iterations = (\d+)", re.M),
    "timepoints": re.compile(r"^Transient timepoints = (\d+)", re.M),
    "rejected": re.compile(r"^Rejected timepoints = (\d+)", re.M),
    "seconds": re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M),
}

# what the two runs must agree within, by unit: (tolerance, how the difference is taken)
TOLERANCES = {
    "dB": (0.02, "difference"),
    "dBm": (0.02, "difference"),
    "mW": (0.02, "ratio in dB"),
    "mV": (2.0, "difference"),
    "V": (0.01, "difference"),
    "degrees": (0.5, "difference"),
}


class CostError(ValueError):
    pass


def last_time(path):
    """The last time point of a binary transient raw file, or None for any other plot."""
    with open(path, "rb") as handle:
        head = handle.read(1 << 16)
    marker = head.find(b"\nBinary:\n")
    if marker < 0:
        return None
    header = head[:marker].decode("latin-1")
    fields = dict(line.split(":", 1) for line in header.splitlines() if ":" in line and not line.startswith("\t"))
    try:
        points = int(fields["No. Points"])
        count = int(fields["No. Variables"])
    except (KeyError, ValueError):
        raise CostError(f"{path}: raw header has no point or variable count") from None
    if "complex" in fields.get("Flags", "") or not re.search(r"^\s+0\s+time\s", header, re.M):
        return None
    start = marker + len(b"\nBinary:\n")
    if Path(path).stat().st_size != start + points * count * 8:
        raise CostError(f"{path}: raw file is shorter or longer than its header says")
    with open(path, "rb") as handle:
        handle.seek(start + (points - 1) * count * 8)
        return struct.unpack("<d", handle.read(8))[0]


def log_statistics(text):
    """The last value of each rusage statistic in one ngspice log, or None where it has none."""
    found = {name: pattern.findall(text) for name, pattern in STATISTICS.items()}
    if not found["seconds"]:
        return None
    return {name: (float(values[-1]) if values else 0.0) for name, values in found.items()}


def corner_of(folder, corners):
    """The corner a run folder belongs to: the longest corner name that starts its name."""
    matches = [name for name in corners if folder == name or folder.startswith(name + "_")]
    if not matches:
        raise CostError(f"run folder {folder} names no corner of {sorted(corners)}")
    return max(matches, key=len)


def run_cost(folder):
    """Cost of one run folder: its decks' rusage statistics summed, and its simulated time."""
    total = {name: 0.0 for name in STATISTICS}
    decks = 0
    for log in sorted(Path(folder).glob("*.log")):
        statistics = log_statistics(log.read_text(errors="replace"))
        if statistics is None:
            continue
        decks += 1
        for name, value in statistics.items():
            total[name] += value
    if decks == 0:
        raise CostError(f"{folder}: no log holds ngspice's rusage statistics")
    simulated = [last_time(raw) for raw in sorted(Path(folder).glob("*.raw"))]
    total["simulated_ns"] = 1e9 * sum(value for value in simulated if value is not None)
    total["decks"] = decks
    return total


def corners_of(config):
    text = tomllib.loads(Path(config).read_text())
    names = [corner["name"] for corner in text.get("corner", [])]
    for include in [text["include"]] if isinstance(text.get("include"), str) else text.get("include", []):
        names += corners_of(Path(config).parents[1] / include)
    return names


def costs(spec, corners):
    """(bench, corner) -> summed cost of every run folder under a configuration's spec folder."""
    table = defaultdict(lambda: defaultdict(float))
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            cost = run_cost(run)
            row = table[(bench.name, corner_of(run.name, corners))]
            row["runs"] += 1
            for name, value in cost.items():
                row[name] += value
    if not table:
        raise CostError(f"{spec}: no bench run folder")
    return table


def values(path):
    """(row, where, n) -> (value, unit) from a spec/values.csv, n counting repeats of a row at one place."""
    table = {}
    seen = defaultdict(int)
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            key = (line["row"], line["where"])
            table[(*key, seen[key])] = (float(line["value"]), line["unit"])
            seen[key] += 1
    if not table:
        raise CostError(f"{path} lists no row")
    return table


def difference(before, after, unit):
    """The change from before to after, and whether it lies within the unit's tolerance (None: none given)."""
    if unit not in TOLERANCES:
        return after - before, None
    tolerance, kind = TOLERANCES[unit]
    if kind == "ratio in dB":
        if before <= 0 or after <= 0:
            raise CostError(f"a power of {before} or {after} {unit} has no ratio")
        change = 10.0 * math.log10(after / before)
    else:
        change = after - before
    return change, abs(change) <= tolerance + 1e-12


def compare(before, after):
    """Rows of one configuration side by side: (row, where, before, after, unit, change, within)."""
    rows = []
    for key in sorted(set(before) | set(after), key=lambda key: (key[0], key[1], key[2])):
        row, where, _ = key
        if key not in before or key not in after:
            unit = (before.get(key) or after.get(key))[1]
            rows.append((row, where, before.get(key, (None,))[0], after.get(key, (None,))[0], unit, None, False))
            continue
        (first, unit), (second, _) = before[key], after[key]
        change, within = difference(first, second, unit)
        rows.append((row, where, first, second, unit, change, within))
    return rows


def verdict(folder):
    report = Path(folder) / "report.json"
    if not report.exists():
        raise CostError(f"{report} is missing")
    return json.loads(report.read_text())["verdict"]


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def write_record(path, before_root, after_root, config):
    corners = corners_of(config)
    before_runs = Path(before_root) / "build" / "signoff"
    after_runs = Path(after_root) / "build" / "signoff"
    names = sorted(path.name for path in after_runs.iterdir() if (path / "spec" / "values.csv").exists())
    if not names:
        raise CostError(f"{after_runs} holds no configuration's run")
    lines = ["# Rows and simulation cost of two CI runs", "",
             "Written by sweeps/ci_cost.py (make ci-cost) from the sign-off folders of two whole CI runs; "
             "rerun the make target to renew it.", "",
             f"Before: {version(before_root)}. After: {version(after_root)}.", ""]

    lines += ["## Verdicts", "", "| Configuration | Before | After |", "|---|---|---|"]
    for name in names:
        lines.append(f"| {name} | {verdict(before_runs / name)} | {verdict(after_runs / name)} |")

    name = Path(config).stem
    lines += ["", f"## Simulation cost of {name}", "",
              "Analysis CPU seconds, transient timepoints and Newton iterations as ngspice's rusage gives "
              "them, summed over every run of a bench at a corner (samples and swept parameters included); "
              "simulated time from each transient's raw file.", "",
              "| Bench | Corner | Runs | Simulated ns | Timepoints | Iterations | CPU s before | CPU s after |",
              "|---|---|---|---|---|---|---|---|"]
    old = costs(before_runs / name / "spec", corners)
    new = costs(after_runs / name / "spec", corners)
    totals = [0.0, 0.0]
    for key in sorted(set(old) | set(new)):
        first, second = old.get(key), new.get(key)
        totals[0] += first["seconds"] if first else 0.0
        totals[1] += second["seconds"] if second else 0.0

        def pair(field, digits=4):
            return " / ".join(number(side[field], digits) if side else "-" for side in (first, second))
        lines.append(f"| {key[0]} | {key[1]} | {pair('runs')} | {pair('simulated_ns')} | "
                     f"{pair('timepoints', 6)} | {pair('iterations', 7)} | {number(first and first['seconds'])} | "
                     f"{number(second and second['seconds'])} |")
    lines.append(f"| all | | | | | | {totals[0]:.0f} | {totals[1]:.0f} |")
    lines += ["", "Pairs are before / after.", ""]

    outside = 0
    for name in names:
        before_csv = before_runs / name / "spec" / "values.csv"
        rows = compare(values(before_csv), values(after_runs / name / "spec" / "values.csv"))
        lines += [f"## Rows of {name}", "", "| Row | Where | Before | After | Unit | Change | Within |",
                  "|---|---|---|---|---|---|---|"]
        for row, where, first, second, unit, change, within in rows:
            mark = "no tolerance given" if within is None and change is not None else ("yes" if within else "NO")
            outside += mark == "NO"
            lines.append(f"| {row} | {where} | {number(first, 6)} | {number(second, 6)} | {unit} | "
                         f"{number(change, 3)} | {mark} |")
        lines.append("")
    lines += [f"Rows outside their tolerance or missing on one side: {outside}. Tolerances: "
              + ", ".join(f"{value} {unit} ({kind})" for unit, (value, kind) in TOLERANCES.items()) + ".", ""]
    Path(path).write_text("\n".join(lines))
    return outside


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="markdown file to write")
    parser.add_argument("--before", required=True, help="root of the earlier CI run's clone")
    parser.add_argument("--after", required=True, help="root of the later CI run's clone")
    parser.add_argument("--config", default="signoff/aubade_chirp.toml", help="configuration whose benches are costed")
    arguments = parser.parse_args(argv)
    try:
        outside = write_record(arguments.record, arguments.before, arguments.after, arguments.config)
    except (CostError, OSError, KeyError, ValueError) as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        return 1
    print(f"ci_cost: {outside} rows outside their tolerance or missing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
