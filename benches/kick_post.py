#!/usr/bin/env python3
"""Bit-window deviation, load shift and CDAC charge of the kick testbench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import patterns
from measure import (
    FILES,
    bit_window_deviation,
    conversion_charges,
    largest,
    load_shift,
    quiet_level,
    read_trace,
    sample_charges,
)

LAST_CONVERSIONS = 5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    count = len(patterns.KICK_CODES)
    start = patterns.KICK_START
    starts = patterns.conversion_starts(start, count)
    end = start + count * patterns.CONVERSION_PERIOD

    try:
        time, vrefp = read_trace(folder / FILES["vrefp"])
        time_i, current = read_trace(folder / FILES["icdac"])
        quiet = quiet_level(time, vrefp, *patterns.idle_window(start))
        deviation, _ = bit_window_deviation(time, vrefp, patterns.window_ends(start, count), quiet)
        shift = load_shift(time, vrefp, starts[-LAST_CONVERSIONS], end, quiet)
        charges = conversion_charges(time_i, current, starts, patterns.CONVERSION_PERIOD)
        sampling = sample_charges(time_i, current, starts, patterns.SAMPLE_PERIODS * patterns.BIT_PERIOD)
    except (OSError, ValueError) as error:
        sys.exit(f"kick_post: {error}")

    print(f"deviation_mv = {deviation * 1e3:.4f}")
    print(f"load_shift_mv = {shift * 1e3:.4f}")
    print(f"charge_pc = {largest(charges) * 1e12:.4f}")
    print(f"sample_charge_pc = {largest(sampling) * 1e12:.4f}")


if __name__ == "__main__":
    main()
