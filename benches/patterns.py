#!/usr/bin/env python3
"""Conversion stimulus for the bench CDAC (mira_cdac) and the timing shared with the post scripts."""

import argparse
import sys
from pathlib import Path

import numpy as np

BIT_PERIOD = 100e-9 / 13
SAMPLE_PERIODS = 3
WINDOWS = 10
CONVERSION_PERIOD = (SAMPLE_PERIODS + WINDOWS) * BIT_PERIOD
GROUPS = (256, 128, 64, 32, 16, 8, 4, 2, 1)
UNITS = 512
VREF = 1.0
VCM = 0.5

# control timing within a conversion
EDGE = 100e-12
RESET_DELAY = 0.5e-9
SAMPLE_CLOSE = 2.0e-9
SAMPLE_OPEN = SAMPLE_PERIODS * BIT_PERIOD - 0.3e-9
INPUT_CHANGE = 60e-9
INPUT_EDGE = 1e-9

# input scale that centres every code, because the switch junctions load the top
# plates and the switch charge injection grows with the input
TOP_GAIN = 0.994

IDLE_LENGTH = 500e-9
KICK_START = 0.6e-6
KICK_CODES = (510, 511, 512, 513) * 2 + (0, 1023, 341, 682)
SYSTEM_START = 20e-6
SYSTEM_CODES = (510, 511, 512, 513) * 3 + (0, 1023, 341, 682, 128, 896, 256, 768)

TRACK_CODES = (510, 511, 512, 513) * 5
PATTERNS = {"kick": KICK_CODES, "system": SYSTEM_CODES, "track": TRACK_CODES}

# source resistances, rppd near 1 kohm and 0.5 kohm
GROUP_RESISTOR = "w=0.5u l=1.8u"
INPUT_RESISTOR = "w=1u l=1.8u"


def conversion_starts(start, count):
    """Start time of each conversion."""
    return start + CONVERSION_PERIOD * np.arange(count)


def window_ends(start, count):
    """End time of every bit window, one row a conversion."""
    windows = np.arange(1, WINDOWS + 1)
    return (conversion_starts(start, count)[:, None]
            + (SAMPLE_PERIODS + windows)[None, :] * BIT_PERIOD)


def idle_window(start):
    """Quiet-level window before the first conversion."""
    return start - IDLE_LENGTH, start


def input_voltages(code, gain=TOP_GAIN):
    """Differential input at the centre of a code, as (vinp, vinn)."""
    if not 0 <= code < 2 * UNITS:
        raise ValueError(f"code {code} outside 0..{2 * UNITS - 1}")
    vdiff = gain * VREF * (code + 0.5 - UNITS) / UNITS
    return VCM + vdiff / 2, VCM - vdiff / 2


def decisions(code, gain=TOP_GAIN):
    """Side switched for each group ('p' or 'n') by an ideal comparator, checked against the code."""
    top_p, top_n = input_voltages(code, gain)
    sides = []
    bits = 0
    for group in GROUPS + (None,):
        bit = top_p > top_n
        bits = 2 * bits + int(bit)
        if group is None:
            break
        step = gain * VREF * group / UNITS
        if bit:
            top_p -= step
            sides.append("p")
        else:
            top_n -= step
            sides.append("n")
    if bits != code:
        raise RuntimeError(f"code {code} converts to {bits}")
    return sides


def unit_charges(code):
    """Charge drawn from VREFP by the switching of one conversion, in unit charges."""
    remaining = {"p": UNITS, "n": UNITS}
    total = 0.0
    for group, side in zip(GROUPS, decisions(code)):
        remaining[side] -= group
        total += remaining[side] * group / UNITS
    return total


def _time(seconds):
    return f"{seconds * 1e9:.4f}n"


def _pwl(points):
    pairs = " ".join(f"{_time(t)} {v}" for t, v in points)
    return f"pwl({pairs}) td={{cdac_t0}}"


def _step(points, time, low, high):
    points.append((time, low))
    points.append((time + EDGE, high))


def render(codes, command):
    """Text of a pattern file for the given input codes."""
    codes = list(codes)
    count = len(codes)
    starts = conversion_starts(0.0, count)
    sides = [decisions(code) for code in codes]
    charges = [unit_charges(code) for code in codes]

    lines = [
        f"* made by: {command}",
        "* needs .param cdac_t0 (start of the first conversion), dvdd and vdd from the deck, instance:",
        "* xcdac vrefp vrefn cdac_vinp cdac_vinn cdac_samp "
        + " ".join(f"cdac_d{g}p" for g in range(1, len(GROUPS) + 1)) + " "
        + " ".join(f"cdac_d{g}n" for g in range(1, len(GROUPS) + 1)) + " mira_cdac",
        f"* codes {' '.join(str(c) for c in codes)}",
        f"* switching charge in units {' '.join(f'{q:.1f}' for q in charges)}",
        "",
    ]

    # sampling switches, closed while idle
    points = [(0.0, "{vdd}")]
    for index, start in enumerate(starts):
        if index:
            _step(points, start + SAMPLE_CLOSE, 0, "{vdd}")
        _step(points, start + SAMPLE_OPEN, "{vdd}", 0)
    _step(points, count * CONVERSION_PERIOD + SAMPLE_CLOSE, 0, "{vdd}")
    lines.append(f"vcdac_samp cdac_samp_s 0 {_pwl(points)}")
    lines.append(f"xrcdac_samp cdac_samp_s cdac_samp 0 rppd {GROUP_RESISTOR}")
    lines.append("")

    # inputs
    for polarity, column in (("p", 0), ("n", 1)):
        levels = [input_voltages(code)[column] for code in codes]
        points = [(0.0, f"{levels[0]:.6f}")]
        for index in range(1, count):
            change = starts[index - 1] + INPUT_CHANGE
            points.append((change, f"{levels[index - 1]:.6f}"))
            points.append((change + INPUT_EDGE, f"{levels[index]:.6f}"))
        lines.append(f"vcdac_in{polarity} cdac_vin{polarity}_s 0 {_pwl(points)}")
        lines.append(f"xrcdac_in{polarity} cdac_vin{polarity}_s cdac_vin{polarity} 0 rppd {INPUT_RESISTOR}")
    lines.append("")

    # group controls, high moves a bottom plate to vrefn
    for side in ("p", "n"):
        for group in range(1, len(GROUPS) + 1):
            points = [(0.0, 0)]
            for index, start in enumerate(starts):
                if sides[index][group - 1] != side:
                    continue
                switch = start + (SAMPLE_PERIODS + group) * BIT_PERIOD
                _step(points, switch, 0, "{dvdd}")
                _step(points, start + CONVERSION_PERIOD + RESET_DELAY, "{dvdd}", 0)
            name = f"cdac_d{group}{side}"
            if len(points) == 1:
                lines.append(f"v{name} {name}_s 0 dc 0")
            else:
                lines.append(f"v{name} {name}_s 0 {_pwl(points)}")
            lines.append(f"xr{name} {name}_s {name} 0 rppd {GROUP_RESISTOR}")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", choices=sorted(PATTERNS))
    parser.add_argument("--codes", type=int, nargs="+", help="input codes in place of the pattern's own")
    parser.add_argument("--output", type=Path, help="file to write (default: standard output)")
    args = parser.parse_args(argv)

    codes = args.codes if args.codes else PATTERNS[args.pattern]
    command = "python3 benches/patterns.py " + " ".join(sys.argv[1:] if argv is None else argv)
    text = render(codes, command)
    if args.output:
        args.output.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
