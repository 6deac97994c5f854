"""The main job at one corner: the benches in one signoff sim call, each row judged where it applies.

`signoff sim --corner tt` runs every chosen row at tt in place of its own
corners, so a row that the configuration binds at slow_hot or fast_cold only
is also printed at tt, where its limit does not hold. This runs the given
signoff sim command, passes its output through, and then sorts signoff's own
status of each row by the row's corners: a row that applies at the corner and
is not a stretch row gates the job; a row bound elsewhere, or a stretch row,
is printed and gates nothing. The job fails when signoff cannot run, when a
row's bench gave no value (a run that failed), and when a gating row is missed,
unless signoff/pending holds that row open (NAME:spec:ROW), as `signoff run`
then gives SIGNOFF OPEN; such a miss is printed as open.
"""

import argparse
import fnmatch
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROW = re.compile(r"^row (\w+), (.+?): ")
# signoff sim prints a line "BENCH POINT: SUMMARY" for each group of runs, whose
# summary is the figures as name=value words, or else what went wrong
FIGURES = re.compile(r"^\w+=[^,]*(, \w+=[^,]*)*( and \d+ more)?$")
NO_FIGURES = "no line 'name = number' was printed"


def rows_of(config):
    """name -> (its corners, or None for every corner; stretch) over the configuration and its includes."""
    rows, seen, pending = {}, set(), [Path(config)]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        with open(path if path.is_absolute() else ROOT / path, "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        pending += [Path(name) for name in ([includes] if isinstance(includes, str) else includes)]
        for row in data.get("spec", []):
            rows[row["name"]] = (row.get("corners"), bool(row.get("stretch", False)))
    return rows


def pending_rows(path, config):
    """Row patterns that signoff/pending holds open for this configuration: NAME:spec:ROW keys."""
    name = Path(config).stem
    if not Path(path).is_file():
        return set()
    rows = set()
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()[0].split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]):
            rows.add(parts[2])
    return rows


def benches_of(command):
    """The bench names of a signoff sim command line: the words after the configuration up to the first option."""
    words = command[command.index("sim") + 2:] if "sim" in command else []
    benches = []
    for word in words:
        if word.startswith("-"):
            break
        benches.append(word)
    return set(benches)


def sort_rows(lines, rows, corner):
    """(gating misses, rows not measured, rows printed only) from signoff sim's row lines."""
    missed, unmeasured, printed, judged = [], [], [], []
    for line in lines:
        match = ROW.match(line)
        if not match:
            continue
        name, status = match.groups()
        if name not in rows:
            raise ValueError(f"signoff printed row {name}, which the configuration does not hold")
        corners, stretch = rows[name]
        if status == "not measured":
            unmeasured.append(name)
        elif stretch or (corners is not None and corner not in corners):
            printed.append((name, "stretch" if stretch else "bound at " + ", ".join(corners), status))
        elif status.startswith("met") or status.startswith("measured"):
            judged.append(name)
        else:
            missed.append((name, status))
    return missed, unmeasured, printed, judged


def failed_runs(lines, benches):
    """The run-group lines of signoff sim whose summary is not a list of figures."""
    failed = []
    for line in lines:
        if ROW.match(line) or ": " not in line or line.split(" ", 1)[0] not in benches:
            continue
        summary = line.split(": ", 1)[1]
        if summary == NO_FIGURES or not FIGURES.match(summary):
            failed.append(line)
    return failed


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(description=__doc__, usage="%(prog)s CONFIG [--corner tt] -- signoff sim ...")
    parser.add_argument("config")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"),
                        help="the open items; a missed row held open there is printed and does not fail the job")
    if "--" not in argv:
        parser.error("give the signoff sim command after --")
    split = argv.index("--")
    arguments, command = parser.parse_args(argv[:split]), argv[split + 1:]
    if not command:
        parser.error("give the signoff sim command after --")
    try:
        rows = rows_of(arguments.config)
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"typical: cannot read the rows of {arguments.config}: {error}", file=sys.stderr)
        return 1
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=ROOT)
    except OSError as error:
        print(f"typical: cannot run {command[0]}: {error}", file=sys.stderr)
        return 1
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line.rstrip("\n"))
    status = process.wait()
    try:
        missed, unmeasured, printed, judged = sort_rows(lines, rows, arguments.corner)
    except ValueError as error:
        print(f"typical: {error}", file=sys.stderr)
        return 1
    failed = failed_runs(lines, benches_of(command))

    pending = pending_rows(arguments.pending, arguments.config)
    known = [(name, row_status) for name, row_status in missed
             if any(fnmatch.fnmatchcase(name, pattern) for pattern in pending)]
    missed = [entry for entry in missed if entry not in known]
    print(f"== rows at {arguments.corner}: {len(judged)} met where they apply")
    for name, why, row_status in printed:
        print(f"printed only ({why}): {name}, {row_status} at {arguments.corner}")
    for name, row_status in known:
        print(f"MISSED at {arguments.corner}, open in signoff/pending: {name}, {row_status}")
    for name, row_status in missed:
        print(f"MISSED at {arguments.corner}: {name}, {row_status}")
    for name in unmeasured:
        print(f"NOT MEASURED: {name} (its bench gave no value)")
    for line in failed:
        print(f"RUN FAILED: {line}")
    if not (judged or missed or known or unmeasured or printed):
        print("typical: signoff printed no row", file=sys.stderr)
        return 1
    if status != 0 and not (missed or known or unmeasured or failed
                            or any(not row_status.startswith("met") for _, _, row_status in printed)):
        print(f"typical: signoff sim exited with {status} and no row or run explains it", file=sys.stderr)
        return 1
    if missed or unmeasured or failed:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
