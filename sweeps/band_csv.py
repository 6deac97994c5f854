"""Collect the band-sweep points of every corner and range into one CSV."""

import argparse
import sys
from pathlib import Path

HEADER = "range,corner,frequency_ghz,op1db_dbm"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the spec folder of the band-sweep run")
    parser.add_argument("csv", help="file to write")
    parser.add_argument("--corners", default="tt,slow_hot,slow_cold,fast_cold")
    arguments = parser.parse_args(argv)
    rows = [HEADER]
    for range_name in ("long", "short"):
        for corner in arguments.corners.split(","):
            path = Path(arguments.runs) / f"band_sweep_{range_name}" / corner / "band_sweep.csv"
            if not path.is_file():
                print(f"band_csv: missing {path}", file=sys.stderr)
                return 1
            lines = path.read_text().splitlines()
            if not lines or lines[0] != HEADER or len(lines) < 3:
                print(f"band_csv: {path} holds no points under the header {HEADER}", file=sys.stderr)
                return 1
            rows += lines[1:]
    Path(arguments.csv).write_text("\n".join(rows) + "\n")
    print(f"wrote {arguments.csv}: {len(rows) - 1} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
