#!/usr/bin/env python3
"""Reset test of mira_cal in Icarus: tests/reset_tb.sv on the project's own RTL.

Usage: python3 benches/reset.py [FOLDER]
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "reset_tb.sv", ROOT / "rtl" / "mira_cal.sv"]

SUMMARY = re.compile(r"^reset bench: (\d+) checks, (\d+) failures$")
FAILURE = re.compile(r"^FAIL at ")
# vvp's own complaints, which mean that the bench did not run as written
TROUBLE = re.compile(r"error|warning|sorry|internal", re.IGNORECASE)


class BenchError(Exception):
    """A bench that cannot be built or run, or an output that cannot be read."""


def summary(text):
    """Checks, failures and the failure lines of one run of the reset bench."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    found = [SUMMARY.match(line) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"{len(found)} summary lines in the bench output, expected one")
    checks, failed = int(found[0][1]), int(found[0][2])
    failures = [line for line in lines if FAILURE.match(line)]
    for line in lines:
        if not FAILURE.match(line) and not SUMMARY.match(line) and TROUBLE.search(line):
            raise BenchError(f"unexpected line in the bench output: {line}")
    if checks == 0 or failed > checks:
        raise BenchError(f"summary of {checks} checks and {failed} failures")
    if (failed == 0) != (not failures):
        raise BenchError(f"{failed} failures in the summary and {len(failures)} failure lines")
    return checks, failed, failures


def run(folder, sources=SOURCES):
    image = folder / "reset_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed: {(built.stdout + built.stderr).strip()}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}: {result.stderr.strip()}")
    # $finish prints where it was called, which is no failure
    output = "\n".join(line for line in (result.stdout + result.stderr).splitlines()
                       if "$finish called" not in line)
    return summary(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", help="where to build and run (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("no folder given and SIGNOFF_DIR is not set")
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        checks, failed, failures = run(folder)
    except (BenchError, OSError) as error:
        sys.exit(f"reset: {error}")

    for line in failures:
        print(line)
    if failed > len(failures):
        print(f"{failed - len(failures)} more failures not printed")
    print(f"checks = {checks}")
    print(f"failures = {failed}")


if __name__ == "__main__":
    main()
