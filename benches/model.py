#!/usr/bin/env python3
"""VREFP model against the transistors at one corner, and the model's own bit-window deviation."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import patterns
from model_card import OSDI, ROOT, model_card, osdi_line, run_deck
from runs import BenchError, cpu_seconds, environment
from measure import (
    bit_window_deviation,
    msb_error,
    msb_error_pct,
    pattern_agreement,
    quiet_level,
    read_trace,
    time_mean,
)
from measure.model import band_integral
from measure.waveform import read_wrdata

# the kick pattern (tests/cases/kick_pattern.inc) starts at KICK_START, as in model_kick.sp,
# which runs to 10 ns after its last conversion
KICK_START = 0.3e-6
KICK_COUNT = len(patterns.KICK_CODES)
QUIET = (0.1e-6, KICK_START)

# model burst of the worst-charge codes at 10 MS/s
BURST_START = 0.3e-6
BURST_CODES = (510, 511, 512, 513) * 50
BURST_QUIET = (0.1e-6, BURST_START)

# model noise in a transient, read after the source's first microsecond
NOISE_STEP = 2e-9
NOISE_STOP = 41e-6
NOISE_START = 1e-6


def model_deck(name, stop):
    deck = (ROOT / "benches" / name).read_text()
    osdi_line()
    return deck.replace("@MIRA_MODEL_OSDI@", str(OSDI)).replace("@STOP@", f"{stop:.6g}")


def current_source(time, current):
    """PWL current source that draws the CDAC's current from vrefp."""
    points = "\n".join(f"+ {t:.6e} {i:.6e}" for t, i in zip(time, current))
    return f"icdac vrefp vrefn pwl(\n{points})\n"


def msb_end(start):
    return patterns.window_ends(start, 1)[0, 1]


def main():
    figures = {}
    times = {}
    try:
        folder = Path(environment("SIGNOFF_DIR"))

        # block runs and card
        card = model_card(folder)
        times["blocks"] = cpu_seconds()
        (folder / "model_card.inc").write_text(card.text + "\n")

        # transistors
        run_deck(folder, "kick", (ROOT / "benches" / "model_kick.sp").read_text())
        time, vrefp = read_trace(folder / "vrefp.txt")
        time_i, current = read_trace(folder / "icdac.txt")
        kick_ends = patterns.window_ends(KICK_START, KICK_COUNT)
        quiet = quiet_level(time, vrefp, *QUIET)
        transistor = msb_error(time, vrefp, msb_end(KICK_START), quiet)
        _, transistor_windows = bit_window_deviation(time, vrefp, kick_ends, quiet)
        times["kick"] = cpu_seconds()

        # model with the same current over the same span
        (folder / "model_current.inc").write_text(current_source(time_i, current))
        run_deck(folder, "response", model_deck("model_response.sp", time_i[-1]))
        time, vrefp = read_trace(folder / "response.txt")
        quiet = quiet_level(time, vrefp, *QUIET)
        model = msb_error(time, vrefp, msb_end(KICK_START), quiet)
        _, model_windows = bit_window_deviation(time, vrefp, kick_ends, quiet)
        agreement = pattern_agreement(model_windows, transistor_windows)
        times["response"] = cpu_seconds()

        # model burst with the bench cdac
        command = "python3 benches/patterns.py kick --codes " + " ".join(map(str, BURST_CODES))
        (folder / "burst_pattern.inc").write_text(patterns.render(BURST_CODES, command))
        stop = BURST_START + len(BURST_CODES) * patterns.CONVERSION_PERIOD + 10e-9
        run_deck(folder, "burst", model_deck("model_burst.sp", stop))
        time, vrefp = read_trace(folder / "burst.txt")
        quiet = quiet_level(time, vrefp, *BURST_QUIET)
        ends = patterns.window_ends(BURST_START, len(BURST_CODES))
        deviation, _ = bit_window_deviation(time, vrefp, ends, quiet)
        times["burst"] = cpu_seconds()

        # model noise, .noise and transient
        (folder / "model_noise_source.inc").write_text(card.noise_source(folder, NOISE_STOP, NOISE_STEP))
        run_deck(folder, "noise", model_deck("model_noise.sp", NOISE_STOP))
        freq, spectrum = read_wrdata(folder / "model_noise.txt")
        power = spectrum[:, 0] ** 2
        figures["model_noise_mv"] = np.sqrt(band_integral(freq, power, freq[0], freq[-1])) * 1e3
        band = (1 / (NOISE_STOP - NOISE_START), 1 / (2 * NOISE_STEP))
        figures["transient_noise_band_mv"] = np.sqrt(band_integral(freq, power, *band)) * 1e3
        time, vrefp = read_trace(folder / "noise_vrefp.txt")
        mean = time_mean(time, vrefp, NOISE_START, NOISE_STOP)
        square = time_mean(time, (vrefp - mean) ** 2, NOISE_START, NOISE_STOP)
        figures["transient_noise_mv"] = np.sqrt(square) * 1e3
        times["noise"] = cpu_seconds()

        figures["msb_error_pct"] = msb_error_pct(model, transistor)
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")

    previous = 0.0
    for step, total in times.items():
        print(f"ngspice CPU time, {step}: {total - previous:.1f} s")
        previous = total
    print(f"card written to {folder / 'model_card.inc'}")
    for name, value in card.figures.items():
        print(f"{name} = {value:.6g}")
    print(f"transistor_msb_error_mv = {transistor * 1e3:.5f}")
    print(f"model_msb_error_mv = {model * 1e3:.5f}")
    print(f"msb_error_pct = {figures['msb_error_pct']:.3f}")
    print(f"transistor_pattern_deviation_mv = {agreement.transistor * 1e3:.5f}")
    print(f"model_pattern_deviation_mv = {agreement.model * 1e3:.5f}")
    print(f"pattern_error_pct = {agreement.error_pct:.3f}")
    print(f"pattern_window_error_pct = {agreement.window_pct:.3f}")
    print(f"deviation_mv = {deviation * 1e3:.4f}")
    for name in ("model_noise_mv", "transient_noise_band_mv", "transient_noise_mv"):
        print(f"{name} = {figures[name]:.5f}")


if __name__ == "__main__":
    main()
