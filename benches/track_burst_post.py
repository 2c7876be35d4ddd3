#!/usr/bin/env python3
"""Bit-window deviation of the tracking burst against the quiet level at the searched fine code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import patterns
from measure import FILES, bit_window_deviation, quiet_level, read_trace


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    count = len(patterns.TRACK_CODES)
    start = 0.6e-6

    try:
        time, vrefp = read_trace(folder / FILES["vrefp"])
        quiet = quiet_level(time, vrefp, *patterns.idle_window(start))
        deviation, windows = bit_window_deviation(time, vrefp, patterns.window_ends(start, count), quiet)
    except (OSError, ValueError) as error:
        sys.exit(f"track_burst_post: {error}")

    print(f"track_deviation_mv = {deviation * 1e3:.4f}")


if __name__ == "__main__":
    main()
