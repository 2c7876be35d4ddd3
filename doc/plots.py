#!/usr/bin/env python3
"""Datasheet plots from testbench runs at the typical corner, made by `make plots`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import patterns
from measure import quiet_level, read_trace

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


PLOTS = {"system": calibration, "kick": kick}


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
