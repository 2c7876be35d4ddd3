#!/usr/bin/env python3
"""READY, DC accuracy and bit-window figures of the system testbench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import patterns
from measure import (
    FILES,
    bit_window_deviation,
    crossings,
    dc_error,
    edge_excursions,
    error_before_trim,
    load_shift,
    quiet_level,
    read_trace,
    ready_error,
    ready_time,
    time_mean,
)

RAMP_START = 0.0
LAST_CONVERSIONS = 5

# last clock cycle of the nominal-code hold, reset released at 2 us
BEFORE_SEARCH = 5.3e-6

# AZ rises and falls once in each of the six coarse and five fine search steps
RESET_RELEASE = 2e-6
AZ_EDGES = 22


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.2"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    count = len(patterns.SYSTEM_CODES)
    start = patterns.SYSTEM_START
    starts = patterns.conversion_starts(start, count)
    end = start + count * patterns.CONVERSION_PERIOD
    idle = patterns.idle_window(start)

    try:
        time, vrefp = read_trace(folder / FILES["vrefp"])
        time_in, vref_in = read_trace(folder / FILES["vref_in"])
        time_ready, ready = read_trace(folder / FILES["ready"])
        time_az, az = read_trace(folder / FILES["az"])

        quiet = quiet_level(time, vrefp, *idle)
        ready_at = ready_time(time_ready, ready, dvdd / 2, RAMP_START)
        figures = {
            "ready_us": (ready_at - RAMP_START) * 1e6,
            "ready_error_mv": ready_error(time, vrefp, ready_at, quiet) * 1e3,
            "dc_error_mv": dc_error(time, vrefp, time_in, vref_in, *idle) * 1e3,
            "error_before_trim_mv": error_before_trim(time, vrefp, time_in, vref_in, BEFORE_SEARCH) * 1e3,
            "deviation_mv": bit_window_deviation(time, vrefp, patterns.window_ends(start, count), quiet)[0] * 1e3,
            "load_shift_mv": load_shift(time, vrefp, starts[-LAST_CONVERSIONS], end, quiet) * 1e3,
        }

        edges = crossings(time_az, az, dvdd / 2)
        edges = edges[edges > RESET_RELEASE]
        if edges.size != AZ_EDGES:
            raise ValueError(f"{edges.size} AZ edges after reset, expected {AZ_EDGES}")
        figures["vref_in_kick_mv"] = edge_excursions(time_in, vref_in, edges)[0] * 1e3

        # the deck may print avdd_mw itself when it writes no current file
        current_file = folder / FILES["avdd_current"]
        if current_file.exists():
            time_avdd, avdd_current = read_trace(current_file)
            figures["avdd_mw"] = abs(time_mean(time_avdd, avdd_current, start, end)) * vdd * 1e3
    except (OSError, ValueError) as error:
        sys.exit(f"system_post: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
