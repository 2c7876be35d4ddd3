#!/usr/bin/env python3
"""Calibrations and tracking of mira_cal through d_cosim around the VREFP model, each checked cycle by cycle.

Usage: python3 benches/logic.py [DECK]
"""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logic import (LAST_CYCLE, READY_CYCLE, SIGNALS, Window, check_calibration, check_windows,
                           implied_code)
from measure.waveform import read_wrdata
from runs import BenchError, cpu_seconds, environment, ngspice

RTL = ROOT / "rtl" / "mira_cal.sv"
MODEL = ROOT / "build" / "model" / "mira_model.osdi"
WAVEFORM = "logic.txt"

LSB = 0.95e-3
FINE_LSB = LSB / 16
PERIOD = 100e-9
RESOLUTION = 10e-6

# RST_N is released between two edges, the first edge after it at 350 ns
RELEASE = 330e-9
FIRST_EDGE = 350e-9
EDGE = 0.1e-9
NOISE_EDGE = 10e-9

# pre-trim errors in LSB that leave the fine search 0.5 fine steps below VREF_IN,
# at fine codes 48, 55 and 41
CENTRED = -(0.5 + 1 / 32)
HIGH = -(1.5 + 15 / 32)
LOW = -3 / 32

# ngspice's own failures, and d_cosim's when Icarus cannot start
FAILURE = re.compile(r"error|aborted|timestep too small|without convergence|cannot|can't|unknown",
                     re.IGNORECASE)


@dataclass
class Case:
    """One run: the pre-trim error in LSB, TRACK and vnoise as (time, value) points, and resets."""
    group: str
    error: float
    cycles: int = LAST_CYCLE
    track: list = field(default_factory=list)
    noise: list = field(default_factory=list)
    resets: list = field(default_factory=list)
    windows: list = field(default_factory=list)

    def stop(self):
        """End of the run, shortly after the middle of its last checked cycle."""
        if self.resets:
            first = next_edge(self.resets[-1][1])
        else:
            first = FIRST_EDGE
        return first + (self.cycles + 0.8) * PERIOD


def at(cycle, fraction=0.3):
    """A time within a cycle of the first calibration."""
    return FIRST_EDGE + (cycle + fraction) * PERIOD


def next_edge(time):
    return FIRST_EDGE + PERIOD * (int((time - FIRST_EDGE) / PERIOD) + 1)


def levels(changes, initial=0.0, edge=EDGE):
    """Points of a waveform that steps to each (time, value) of changes."""
    points, value = [(0.0, initial)], initial
    for time, new in changes:
        points += [(time, value), (time + edge, new)]
        value = new
    return points


def ramp(start, end, rise, before=0.0):
    """Points of a ramp from before to before + rise between two times."""
    return [(0.0, before), (start, before), (end, before + rise)]


def tracking_cases():
    """Tracking after READY, with the drift of VREFP driven through vnoise."""
    found = []
    high = [(0.0, 1.0)]

    # dither between two codes, then a drift of one fine step up moves the pair one code down
    found.append(Case("drift of one fine step", CENTRED, cycles=590, track=high,
                      noise=ramp(at(298), at(362), FINE_LSB),
                      windows=[Window(170, 297, (48, 49), (48, 49), label="before the drift"),
                               Window(462, 589, (47, 48), (47, 48), label="after the drift")]))

    # a drift of a quarter step leaves both codes of the pair where they were
    found.append(Case("drift within one fine step", CENTRED, cycles=590, track=high,
                      noise=ramp(at(298), at(362), -0.25 * FINE_LSB),
                      windows=[Window(170, 589, (48, 49), label="through the drift"),
                               Window(462, 589, (48, 49), (48, 49), label="after the drift")]))

    # TRACK rises at cycle 200 and the count starts from zero in cycle 203; VREFP
    # swings three fine steps either way for three decisions at a time, so the count
    # never reaches four, then four decisions above in a row take one step down
    swing = [3, 3, 3, -3, -3, -3, 3, 3, 3, -3, -3, -3, 3, 3, 3, 3]
    changes = [(at(173), swing[0] * FINE_LSB)]
    changes += [(at(203 + 16 * decision), swing[decision] * FINE_LSB) for decision in range(1, len(swing))]
    found.append(Case("swing inside the count", CENTRED, cycles=465,
                      track=levels([(at(200, 0.5), 1.0)]), noise=levels(changes, edge=NOISE_EDGE),
                      windows=[Window(170, 457, (48,), (48,), label="through the swing"),
                               Window(458, 464, (47,), (47,), label="after four decisions above")]))

    # VREFP held 3.8 mV low: one step every four decisions up to 95, two full counts
    # there, then a reset with the code at the top and a new search
    found.append(Case("top of the fine range, then reset", HIGH, cycles=LAST_CYCLE, track=high,
                      noise=levels([(at(173), -3.8e-3)], edge=NOISE_EDGE),
                      resets=[(at(2858), at(2860))],
                      windows=[Window(2729, 2857, (95,), (95,), label="at the top"),
                               Window(READY_CYCLE, LAST_CYCLE, (55,), (55,), calibration=1,
                                      label="after the new search")]))

    # VREFP held 3.8 mV high down to 0, then low again for one step off the end
    found.append(Case("bottom of the fine range", LOW, cycles=2990, track=high,
                      noise=levels([(at(173), 3.8e-3), (at(2922), -3.8e-3)], edge=NOISE_EDGE),
                      windows=[Window(2793, 2984, (0,), (0,), label="at the bottom"),
                               Window(2985, 2989, (1,), (1,), label="off the bottom")]))

    # TRACK toggled in the hold, the coarse and the fine search and low at READY,
    # then raised at cycle 190
    toggles = [(at(cycle, 0.5), value) for cycle, value in
               ((10, 1.0), (60, 0.0), (100, 1.0), (136, 0.0), (150, 1.0), (166, 0.0), (190, 1.0))]
    found.append(Case("TRACK in the search", CENTRED, cycles=262, track=levels(toggles),
                      windows=[Window(170, 255, (48,), (48,), label="TRACK low at READY"),
                               Window(256, 261, (49,), (49,), label="after four decisions")]))

    # VREFP two steps low; TRACK falls in the LATCH cycle of the fourth decision,
    # which is dropped with the count, and again between two decisions
    toggles = [(at(230, 0.5), 0.0), (at(258, 0.5), 1.0), (at(329, 0.5), 0.0), (at(334, 0.5), 1.0)]
    found.append(Case("TRACK in tracking", CENTRED, cycles=406, track=levels(toggles, initial=1.0),
                      noise=levels([(at(173), -2 * FINE_LSB)], edge=NOISE_EDGE),
                      windows=[Window(170, 323, (48,), (48,), label="decision in flight dropped"),
                               Window(324, 399, (49,), (49,), label="four decisions after TRACK returns"),
                               Window(400, 405, (50,), (50,), label="four decisions after the restart")]))
    return found


def cases():
    """Every run, each with the group that it belongs to.

    Every trial level of a search lies at least 0.05 LSB from VREF_IN, well clear
    of the comparator's resolution, so each search has one right answer.
    """
    found = []

    # over the reach and past both ends
    for error in (-34.0, -31.4, -27.7, -23.3, -19.6, -15.2, -11.8, -7.5, -3.3, -0.6,
                  0.4, 3.6, 7.2, 11.5, 15.7, 19.3, 23.6, 27.4, 31.3, 34.0):
        found.append(Case("range", error))

    # balance on both sides of the major carries
    for carry in (16, 32, 48):
        for distance in (-0.25, -0.05, 0.05, 0.25):
            found.append(Case(f"carry {carry - 1} to {carry}", 32 - carry - distance))

    # balance across one LSB in tenths
    for tenth in range(11):
        found.append(Case("one LSB", 32 - 23.05 - 0.1 * tenth))
    return found + tracking_cases()


def compile_logic(folder):
    """mira_cal compiled from this project's own RTL into the run's folder."""
    image = folder / "mira_cal.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {RTL.name}: {(result.stdout + result.stderr).strip()}")
    return image


def pwl(name, node, points, scale=None):
    """A PWL source, its values given as a share of a parameter when scale names one."""
    if scale:
        values = " ".join(f"{time:.6e} {{{value:.6e}*{scale}}}" for time, value in points)
    else:
        values = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    return f"{name} {node} 0 pwl({values})\n"


def sources(case):
    """The case's RST_N, TRACK and vnoise sources."""
    reset = [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + EDGE, 1.0)]
    for fall, rise in case.resets:
        reset += [(fall, 1.0), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, 1.0)]
    track = case.track or [(0.0, 0.0)]
    noise = case.noise or [(0.0, 0.0)]
    return (pwl("vreset", "rst_n", reset, "dvdd") + pwl("vtrack", "track", track, "dvdd")
            + pwl("vnoise", "vnoise", noise))


class Bench:
    def __init__(self, deck):
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.threshold = float(environment("SIGNOFF_DVDD")) / 2
        if not MODEL.is_file():
            raise BenchError(f"{MODEL.relative_to(ROOT)} is missing, run make model")
        image = compile_logic(self.folder)
        text = (ROOT / deck).read_text()
        self.title, _, body = text.partition("\n")
        self.body = body.replace("@MIRA_CAL_VVP@", str(image)).replace("@MIRA_MODEL_OSDI@", str(MODEL))

    def run(self, index, case):
        """Waveforms of one run, as a dict of traces."""
        name = f"case{index:02d}"
        path = self.folder / f"{name}.sp"
        path.write_text(f"{self.title}\n.include {self.header}\n.include {self.netlist}\n"
                        f".param pretrim={case.error * LSB:.6e} lsb={LSB:.6e} stop={case.stop():.6e}\n"
                        f"{sources(case)}{self.body}")
        waveform = self.folder / WAVEFORM
        waveform.unlink(missing_ok=True)
        ngspice(self.folder, path, self.folder / f"{name}.log", FAILURE)

        time, values = read_wrdata(waveform)
        if values.shape[1] != len(SIGNALS):
            raise BenchError(f"{name}: {values.shape[1]} vectors in {WAVEFORM}, expected {len(SIGNALS)}")
        trace = dict(zip(SIGNALS, values.T))
        trace["time"] = time
        return trace


def describe(case, result):
    pretrim = case.error * LSB
    first = result.segments[0]
    if not case.windows:
        return (f"pretrim {pretrim * 1e3:+.4f} mV, code {first.code} (implied {implied_code(pretrim, LSB)}), "
                f"residual {first.residual * 1e3:+.4f} mV, fine code {first.fine}, "
                f"at READY {first.ready_residual * 1e6:+.1f} uV")
    moves = sum(len(segment.moves) for segment in result.segments)
    last = result.segments[-1]
    return (f"pretrim {pretrim * 1e3:+.4f} mV, code {first.code}, fine code {first.fine} at READY "
            f"({first.ready_residual * 1e6:+.1f} uV), {moves} fine step{'' if moves == 1 else 's'}, fine code {int(last.fine_codes[-1])} "
            f"in cycle {last.cycles - 1}" + (f" of calibration {len(result.segments)}" if case.resets else ""))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", nargs="?", default="benches/logic.sp")
    arguments = parser.parse_args()

    failures = []
    try:
        bench = Bench(arguments.deck)
        for index, case in enumerate(cases(), start=1):
            trace = bench.run(index, case)
            result = check_calibration(trace, case.error * LSB, LSB, RESOLUTION, PERIOD, bench.threshold,
                                       FINE_LSB)
            found = result.failures + check_windows(result, case.windows)
            print(f"case {index} ({case.group}): {describe(case, result)}")
            failures += [f"case {index} failed: {failure}" for failure in found]
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"logic: {error}")

    for failure in failures:
        print(failure)
    print(f"ngspice CPU time {cpu_seconds():.1f} s")
    print(f"cases = {len(cases())}")
    print(f"failures = {len(failures)}")


if __name__ == "__main__":
    main()
