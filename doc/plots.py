#!/usr/bin/env python3
"""Datasheet plots from testbench runs, made by `make plots`.

Each plot reads one bench's run folder at one corner, RUNS/BENCH/spec/BENCH/CORNER,
as `signoff sim doc/plots.toml BENCH --corner CORNER --out RUNS/BENCH` leaves it.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import enob as enob_bench
import model as model_bench
import patterns
import track as track_bench
from measure import quiet_level, read_trace
from measure.model import output_admittance
from measure.spectrum import sinad
from measure.track import read_record
from measure.waveform import read_wrdata

SIZE = (6.4, 3.2)


def run_folder(runs, bench, corner):
    folder = runs / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"no {bench} run at {corner} in {runs / bench}")
    return folder


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def calibration(runs, out, corner):
    folder = run_folder(runs, "system", corner)
    time, vrefp = read_trace(folder / "vrefp.txt")
    time_in, vref_in = read_trace(folder / "vref_in.txt")
    time_ready, ready = read_trace(folder / "ready.txt")
    error = (vrefp - np.interp(time, time_in, vref_in)) * 1e3

    figure, axis = plt.subplots(figsize=SIZE)
    start = time > 1e-6
    axis.plot(time[start] * 1e6, error[start], lw=0.8)
    axis.set_ylim(-20, 20)
    axis.set_xlim(0, time[-1] * 1e6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VREFP - VREF_IN (mV)")
    twin = axis.twinx()
    twin.plot(time_ready * 1e6, ready, color="tab:red", lw=0.8, label="READY")
    twin.set_ylabel("READY (V)")
    axis.set_title(f"power-up calibration, {corner} corner, extracted core")
    axis.grid(alpha=0.3)
    finish(figure, out / "mira_calibration.png")


def kick(runs, out, corner):
    folder = run_folder(runs, "kick", corner)
    time, vrefp = read_trace(folder / "vrefp.txt")
    start = patterns.KICK_START
    quiet = quiet_level(time, vrefp, *patterns.idle_window(start))
    ends = patterns.window_ends(start, len(patterns.KICK_CODES)).ravel()

    figure, axis = plt.subplots(figsize=SIZE)
    shown = (time > start - 0.1e-6)
    axis.plot(time[shown] * 1e6, (vrefp[shown] - quiet) * 1e3, lw=0.6, label="VREFP")
    axis.plot(ends * 1e6, (np.interp(ends, time, vrefp) - quiet) * 1e3, ".", ms=3,
              label="end of each bit window")
    axis.axhline(-0.8, color="tab:red", lw=0.8, ls="--")
    axis.axhline(0.8, color="tab:red", lw=0.8, ls="--")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VREFP - quiet level (mV)")
    axis.set_title(f"12 conversions at 10 MS/s, {corner} corner, extracted core")
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(alpha=0.3)
    finish(figure, out / "mira_kick.png")


def card_parameters(folder):
    text = (folder / "model_card.inc").read_text()
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", text)}


def model(runs, out, corner):
    folder = run_folder(runs, "model", corner)
    time, vrefp = read_trace(folder / "vrefp.txt")
    time_model, vrefp_model = read_trace(folder / "response.txt")
    start = model_bench.KICK_START
    quiet = quiet_level(time, vrefp, *model_bench.QUIET)
    quiet_model = quiet_level(time_model, vrefp_model, *model_bench.QUIET)
    end = model_bench.msb_end(start)
    # the first of the kick pattern's conversions, up to half of it
    stop = start + patterns.CONVERSION_PERIOD / 2

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.4))
    shown = (time > start - 5e-9) & (time < stop)
    shown_model = (time_model > start - 5e-9) & (time_model < stop)
    left.plot((time[shown] - start) * 1e9, (vrefp[shown] - quiet) * 1e3, lw=1.0, label="transistors")
    left.plot((time_model[shown_model] - start) * 1e9, (vrefp_model[shown_model] - quiet_model) * 1e3,
              lw=1.0, ls="--", label="model")
    left.axvline((end - start) * 1e9, color="gray", lw=0.8, ls=":")
    left.set_xlabel("time from the start of the conversion (ns)")
    left.set_ylabel("VREFP - quiet level (mV)")
    left.set_title("first conversion, same CDAC current")
    left.legend(fontsize=8)
    left.grid(alpha=0.3)

    freq, values = read_wrdata(folder / "impedance.txt")
    impedance = values[:, 0] + 1j * values[:, 1]
    card = card_parameters(folder)
    admittance = output_admittance(freq, card["gm"], card["coupling"], card["tau_loop"],
                                   card["cdecap"], card["rdecap"])
    right.loglog(freq, np.abs(impedance), lw=1.0, label="transistors")
    right.loglog(freq, np.abs(1 / admittance), lw=1.0, ls="--", label="model")
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("|Z| at VREFP (ohm)")
    right.set_title("output impedance, loop closed")
    right.legend(fontsize=8)
    right.grid(alpha=0.3, which="both")
    figure.suptitle(f"Verilog-A model against the transistors, {corner} corner, extracted core", fontsize=10)
    finish(figure, out / "mira_model.png")


def spectrum(runs, out, corner):
    folder = run_folder(runs, "enob", corner)
    codes = enob_bench.record_codes(folder)
    result = sinad(codes, enob_bench.CYCLES, bits=enob_bench.BITS)
    values = codes - codes.mean()
    power = np.abs(np.fft.rfft(values)) ** 2
    power[1:values.size // 2] *= 2
    level = 10 * np.log10(power / power[enob_bench.CYCLES] + 1e-30)
    bins = np.arange(level.size)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(bins[1:] / values.size * 10, level[1:], lw=0.6)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"1,024 conversions on the model, {corner} corner: "
                   f"SINAD {result['sinad_db']:.1f} dB, ENOB {result['enob_bits']:.2f} bits", fontsize=10)
    axis.grid(alpha=0.3)
    finish(figure, out / "mira_spectrum.png")


def loop(runs, out, corner):
    folder = run_folder(runs, "loop", corner)
    freq, values = read_wrdata(folder / "loop_gain.txt")
    gain, phase = values[:, 0], values[:, 1]

    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(freq, gain, lw=1.0, label="gain")
    axis.axhline(0, color="gray", lw=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("loop gain (dB)")
    twin = axis.twinx()
    twin.semilogx(freq, phase, color="tab:red", lw=1.0, label="phase")
    twin.set_ylabel("phase (deg)", color="tab:red")
    axis.set_title(f"replica loop gain (Tian's method), {corner} corner, extracted core", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    finish(figure, out / "mira_loop.png")


def noise(runs, out, corner):
    folder = run_folder(runs, "noise", corner)
    freq, values = read_wrdata(folder / "noise_density.txt")
    density = values[:, 0]

    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(freq, density * 1e9, lw=1.0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VREFP noise (nV/rtHz)")
    axis.set_title(f"VREFP - VREFN noise density, comparator idle, {corner} corner, extracted core",
                   fontsize=10)
    axis.grid(alpha=0.3, which="both")
    finish(figure, out / "mira_noise.png")


def trim_curve(runs, out, corner):
    folder = run_folder(runs, "trimcurve", corner)
    code, values = read_wrdata(folder / "trim_curve.txt")
    level = values[:, 0]
    middle = level[np.argmin(np.abs(code - 32))]
    steps = np.diff(level) * 1e3

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.2))
    left.plot(code, (level - middle) * 1e3, ".-", ms=3, lw=0.8)
    left.set_xlabel("trim code")
    left.set_ylabel("VREFP - VREFP at code 32 (mV)")
    left.set_title("transfer curve")
    left.grid(alpha=0.3)
    right.plot(code[1:], steps, ".", ms=4)
    right.set_ylim(0, max(1.2, steps.max() * 1.1))
    right.set_xlabel("trim code")
    right.set_ylabel("step from the code below (mV)")
    right.set_title("step size")
    right.grid(alpha=0.3)
    figure.suptitle(f"trim DAC with the replica loop closed, {corner} corner, extracted core", fontsize=10)
    finish(figure, out / "mira_trim.png")


def rejection(runs, out, corners):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.4), sharey=True)
    for corner, style in zip(corners.split(","), ("-", "--")):
        folder = run_folder(runs, "psr", corner)
        freq, values = read_wrdata(folder / "psr_curves.txt")
        left.semilogx(freq, values[:, 0], style, lw=1.0, label=f"AVSS, {corner}")
        left.semilogx(freq, values[:, 2], style, lw=1.0, color="tab:green", label=f"AVSS to VREF_IN, {corner}")
        right.semilogx(freq, values[:, 1], style, lw=1.0, color="tab:red", label=f"AVDD, {corner}")
    for axis, title in ((left, "from AVSS"), (right, "from AVDD")):
        axis.axhline(-30, color="gray", lw=0.6)
        axis.axvline(100e6, color="gray", lw=0.6, ls=":")
        axis.set_xlabel("frequency (Hz)")
        axis.set_title(title)
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=7)
    left.set_ylabel("gain (dB), read against VREFN")
    figure.suptitle("supply and ground rejection, replica loop closed, extracted core", fontsize=10)
    finish(figure, out / "mira_rejection.png")


def tracking(runs, out, corner):
    folder = run_folder(runs, "track", corner)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for search, track in track_bench.DIRECTIONS:
        conversion, fine, error = read_record(folder / f"track_{search}_to_{track}.txt")
        label = f"searched at {track_bench.ENDS[search]:g} C, tracking at {track_bench.ENDS[track]:g} C"
        upper.plot(conversion, error, lw=0.6, label=label)
        lower.step(conversion, fine, lw=0.8, where="post", label=label)
    band = track_bench.BAND * 1e3
    upper.axhspan(-band, band, color="gray", alpha=0.15, lw=0)
    upper.set_ylabel("VREFP - VREF_IN, mean\na conversion (mV)")
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)
    lower.set_xlabel("conversions at 10 MS/s from the handover")
    lower.set_ylabel("fine code")
    lower.grid(alpha=0.3)
    figure.suptitle(f"background tracking on the model, cards at -40 C and 125 C, {corner} corner", fontsize=10)
    finish(figure, out / "mira_tracking.png")


PLOTS = {"system": calibration, "kick": kick, "model": model, "enob": spectrum,
         "loop": loop, "noise": noise, "trimcurve": trim_curve, "psr": rejection, "track": tracking}


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: plots.py RUNS OUT BENCH:CORNER ...")
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    for pair in sys.argv[3:]:
        bench, _, corner = pair.partition(":")
        if bench not in PLOTS or not corner:
            sys.exit(f"plots.py: {pair!r} is not BENCH:CORNER with BENCH one of {', '.join(PLOTS)}")
        PLOTS[bench](runs, out, corner)


if __name__ == "__main__":
    main()
