"""Collect the band-sweep points of every corner and range into one CSV, or
with --edges the model and transistor OP1dB of the band-edges run."""

import argparse
import re
import sys
from pathlib import Path

HEADER = "range,corner,frequency_ghz,op1db_dbm"
EDGES_HEADER = "range,corner,frequency_ghz,model_op1db_dbm,transistor_op1db_dbm"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def sweep_rows(runs, corners):
    rows = [HEADER]
    for range_name in ("long", "short"):
        for corner in corners:
            path = Path(runs) / f"band_sweep_{range_name}" / corner / "band_sweep.csv"
            if not path.is_file():
                raise ValueError(f"missing {path}")
            lines = path.read_text().splitlines()
            if not lines or lines[0] != HEADER or len(lines) < 3:
                raise ValueError(f"{path} holds no points under the header {HEADER}")
            rows += lines[1:]
    return rows


def edge_rows(runs, corners, range_name="long"):
    """The band-edges bench prints model_op1db_<GHz>ghz_dbm and transistor_op1db_<GHz>ghz_dbm."""
    rows = [EDGES_HEADER]
    for corner in corners:
        path = Path(runs) / f"band_edges_{range_name}" / corner / "command.log"
        if not path.is_file():
            raise ValueError(f"missing {path}")
        figures = {}
        for line in path.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
        edges = sorted({float(name.split("_")[2].removesuffix("ghz")) for name in figures
                        if re.fullmatch(r"transistor_op1db_[0-9.]+ghz_dbm", name)})
        if not edges:
            raise ValueError(f"{path} holds no transistor OP1dB at a band edge")
        for ghz in edges:
            model = figures.get(f"model_op1db_{ghz:g}ghz_dbm")
            if model is None:
                raise ValueError(f"{path} holds no model OP1dB at {ghz:g} GHz")
            rows.append(f"{range_name},{corner},{ghz:g},{model:.4f},{figures[f'transistor_op1db_{ghz:g}ghz_dbm']:.4f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the spec folder of the band-sweep or band-edges run")
    parser.add_argument("csv", help="file to write")
    parser.add_argument("--corners", default="tt,slow_hot,slow_cold,fast_cold")
    parser.add_argument("--edges", action="store_true", help="read a band-edges run")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    try:
        rows = edge_rows(arguments.runs, corners) if arguments.edges else sweep_rows(arguments.runs, corners)
    except (OSError, ValueError) as error:
        print(f"band_csv: {error}", file=sys.stderr)
        return 1
    Path(arguments.csv).write_text("\n".join(rows) + "\n")
    print(f"wrote {arguments.csv}: {len(rows) - 1} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
