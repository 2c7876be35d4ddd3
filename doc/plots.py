#!/usr/bin/env python3
"""Datasheet plots from testbench runs at the typical corner, made by `make plots`."""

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
from measure import quiet_level, read_trace
from measure.model import output_admittance
from measure.spectrum import sinad
from measure.waveform import read_wrdata

CORNER = "typical"
SIZE = (6.4, 3.2)


def run_folder(runs, bench):
    folder = runs / bench / "spec" / bench / CORNER
    if not folder.is_dir():
        raise FileNotFoundError(f"no {bench} run at {CORNER} in {runs / bench}")
    return folder


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def calibration(runs, out):
    folder = run_folder(runs, "system")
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
    axis.set_title("power-up calibration, typical corner, extracted core")
    axis.grid(alpha=0.3)
    finish(figure, out / "mira_calibration.png")


def kick(runs, out):
    folder = run_folder(runs, "kick")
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
    axis.set_title("12 conversions at 10 MS/s, typical corner, extracted core")
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(alpha=0.3)
    finish(figure, out / "mira_kick.png")


def card_parameters(folder):
    text = (folder / "model_card.inc").read_text()
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", text)}


def model(runs, out):
    folder = run_folder(runs, "model")
    time, vrefp = read_trace(folder / "vrefp.txt")
    time_model, vrefp_model = read_trace(folder / "response.txt")
    start = model_bench.KICK_START
    quiet = quiet_level(time, vrefp, *model_bench.QUIET)
    quiet_model = quiet_level(time_model, vrefp_model, *model_bench.QUIET)
    end = model_bench.msb_end(start)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.4))
    shown = (time > start - 5e-9) & (time < model_bench.MODEL_STOP)
    shown_model = (time_model > start - 5e-9) & (time_model < model_bench.MODEL_STOP)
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
    figure.suptitle("Verilog-A model against the transistors, typical corner, extracted core", fontsize=10)
    finish(figure, out / "mira_model.png")


def spectrum(runs, out):
    folder = run_folder(runs, "enob")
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
    axis.set_title(f"1,024 conversions on the model, typical corner: "
                   f"SINAD {result['sinad_db']:.1f} dB, ENOB {result['enob_bits']:.2f} bits", fontsize=10)
    axis.grid(alpha=0.3)
    finish(figure, out / "mira_spectrum.png")


PLOTS = {"system": calibration, "kick": kick, "model": model, "enob": spectrum}


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plots.py RUNS OUT [BENCH ...]")
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    benches = sys.argv[3:] or list(PLOTS)
    out.mkdir(parents=True, exist_ok=True)
    for bench in benches:
        PLOTS[bench](runs, out)


if __name__ == "__main__":
    main()
