"""Median, 90th percentile and worst of each mismatch figure in a signoff values table."""

import argparse
import csv
import math
import re
import sys

import numpy as np

SAMPLE = re.compile(r"\bsample \d+\b")


class SpreadError(ValueError):
    pass


def samples(path):
    """Each row's mismatch values, in file order, keyed by row name."""
    values = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise SpreadError(f"{path}: no column {', '.join(sorted(missing))}")
        for line, entry in enumerate(reader, start=2):
            if not SAMPLE.search(entry["where"] or ""):
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise SpreadError(f"{path}, line {line}: no number in {entry['value']!r}") from None
            if not math.isfinite(value):
                raise SpreadError(f"{path}, line {line}: {entry['row']} is {value}")
            values.setdefault(entry["row"], []).append(value)
    if not values:
        raise SpreadError(f"{path}: no mismatch sample in the table")
    return values


def spread(values):
    """(median, 90th percentile, worst) of one figure, worst being the largest."""
    if len(values) == 0:
        raise SpreadError("no values")
    data = np.asarray(values, dtype=float)
    return float(np.median(data)), float(np.percentile(data, 90)), float(np.max(data))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run with samples")
    parser.add_argument("--record", help="markdown record to append the table to")
    parser.add_argument("--count", type=int, help="samples each row must have")
    arguments = parser.parse_args(argv)
    try:
        table = samples(arguments.values)
        if arguments.count is not None:
            short = [name for name, values in table.items() if len(values) != arguments.count]
            if short:
                raise SpreadError(f"rows without {arguments.count} samples: {', '.join(short)}")
    except (SpreadError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1

    lines = ["| Row | Samples | Median | 90th percentile | Worst |", "|---|---|---|---|---|"]
    for name, values in table.items():
        median, high, worst = spread(values)
        lines.append(f"| {name} | {len(values)} | {median:.3f} | {high:.3f} | {worst:.3f} |")
    text = "\n".join(lines) + "\n"
    if arguments.record:
        with open(arguments.record, "a") as record:
            record.write(f"\nDistribution over the samples, from {arguments.values} (measure/spread.py):\n\n{text}")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
