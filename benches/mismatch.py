#!/usr/bin/env python3
"""Yield, mean, sigma and worst case of the trim search over the mismatch seeds of one corner.

Usage: python3 benches/mismatch.py FOLDER CORNER SAMPLES, where FOLDER holds the runs
of `signoff sim signoff/mira.toml dcsearch --corner CORNER --samples SAMPLES`.
"""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.mismatch import parse_figures, statistics

LIMITS = ROOT / "signoff" / "mira.limits.toml"
FIGURES = {"dc_error_mv": "dc_error_mismatch", "error_before_trim_mv": "error_before_trim_mismatch"}

# the searched code read at an end of the temperature range the search did not run at,
# printed only at the corners where that end lies away from the corner's own temperature
HELD = ("held_error_cold_mv", "held_error_hot_mv")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: mismatch.py FOLDER CORNER SAMPLES")
    folder, corner, samples = Path(sys.argv[1]), sys.argv[2], int(sys.argv[3])
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}

    values = {name: {} for name in (*FIGURES, *HELD)}
    for seed in range(1, samples + 1):
        log = folder / f"{corner}_sample_{seed}" / "command.log"
        try:
            figures = parse_figures(log.read_text())
        except (OSError, ValueError) as error:
            print(f"seed {seed}: {error}")
            figures = {}
        for name in values:
            values[name][seed] = figures.get(name)

    held = [name for name in HELD if any(value is not None for value in values[name].values())]
    for name in (*FIGURES, *held):
        row = rows.get(FIGURES.get(name), {})
        low, high = row.get("min"), row.get("max")
        try:
            result = statistics(values[name], low, high)
        except ValueError as error:
            sys.exit(f"{corner} {name}: {error}")
        text = (f"{corner} {name}: {result['values']} of {result['seeds']} seeds, "
                f"mean {result['mean']:.4f} mV, sigma {result['sigma']:.4f} mV, "
                f"worst {result['worst']:.4f} mV (seed {result['worst_seed']})")
        if "yield" in result:
            text += f", yield {100 * result['yield']:.1f}% within {low:g} to {high:g} mV"
        print(text)


if __name__ == "__main__":
    main()
