"""Run one sign-off simulation and record what it printed in doc/.

The record keeps the command, its exit status and every figure and row line,
so a failed or incomplete run is recorded as plainly as a passing one.
"""

import argparse
import re
import subprocess
import sys

# signoff's row line: "row NAME, STATUS: ..."
ROW = re.compile(r"^row \w+, (.+?): ")


def version(folder):
    """The commit the run used, and whether the tree held changes outside doc/records."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True,
                                text=True, check=True).stdout.strip()
        top = subprocess.run(["git", "rev-parse", "--show-toplevel"], cwd=folder, capture_output=True,
                             text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)doc/records"], cwd=top,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"
    return f"commit {commit}" + (", with uncommitted changes" if changes else "")


def keep(line):
    return line and not line.startswith("#") and not line.startswith("Not a sign-off")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="markdown file to write")
    parser.add_argument("title")
    parser.add_argument("--note", default="", help="a paragraph that says what the run is for")
    parser.add_argument("--cwd", default=None, help="folder to run the command in")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    arguments = parser.parse_args(argv)
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if not command:
        parser.error("no command given")

    run_on = version(arguments.cwd or ".")
    result = subprocess.run(command, cwd=arguments.cwd, capture_output=True, text=True)
    lines = [line.rstrip() for line in (result.stdout + result.stderr).splitlines()]
    kept = [line for line in lines if keep(line)]
    missed = [line for line in kept if (status := ROW.match(line)) and not status.group(1).startswith(("met", "measured"))]

    with open(arguments.record, "w") as record:
        record.write(f"# {arguments.title}\n\n")
        record.write("Written by sweeps/record.py from the run below; rerun the make target to renew it.\n\n")
        if arguments.note:
            record.write(arguments.note.strip() + "\n\n")
        where = f" (in {arguments.cwd})" if arguments.cwd else ""
        record.write(f"Run on {run_on}.\n\n")
        record.write(f"Command{where}: `{' '.join(command)}`\n\n")
        record.write(f"Result: {'passed' if result.returncode == 0 else 'failed'}. Exit status: {result.returncode}. ")
        record.write(f"Rows not met or not measured: {len(missed)}.\n\n")
        record.write("```\n" + "\n".join(kept) + "\n```\n")
    print(f"recorded {arguments.record}: exit {result.returncode}, {len(missed)} rows not met")
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
