#!/usr/bin/env python3
"""Calibrations of mira_cal through d_cosim around the VREFP model, each checked cycle by cycle.

Usage: python3 benches/logic.py [DECK]
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logic import SIGNALS, check_calibration, implied_code
from measure.waveform import read_wrdata
from runs import BenchError, cpu_seconds, environment, ngspice

RTL = ROOT / "rtl" / "mira_cal.sv"
MODEL = ROOT / "build" / "model" / "mira_model.osdi"
WAVEFORM = "logic.txt"

LSB = 0.95e-3
PERIOD = 100e-9
RESOLUTION = 10e-6

# ngspice's own failures, and d_cosim's when Icarus cannot start
FAILURE = re.compile(r"error|aborted|timestep too small|without convergence|cannot|can't|unknown",
                     re.IGNORECASE)


def cases():
    """Pre-trim errors in LSB, each with the group that it belongs to.

    Every trial level lies at least 0.05 LSB from VREF_IN, well clear of the
    comparator's resolution, so each case has one right answer.
    """
    found = []

    # over the reach and past both ends
    for error in (-34.0, -31.4, -27.7, -23.3, -19.6, -15.2, -11.8, -7.5, -3.3, -0.6,
                  0.4, 3.6, 7.2, 11.5, 15.7, 19.3, 23.6, 27.4, 31.3, 34.0):
        found.append(("range", error))

    # balance on both sides of the major carries
    for carry in (16, 32, 48):
        for distance in (-0.25, -0.05, 0.05, 0.25):
            found.append((f"carry {carry - 1} to {carry}", 32 - carry - distance))

    # balance across one LSB in tenths
    for tenth in range(11):
        found.append(("one LSB", 32 - 23.05 - 0.1 * tenth))
    return found


def compile_logic(folder):
    """mira_cal compiled from this project's own RTL into the run's folder."""
    image = folder / "mira_cal.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {RTL.name}: {(result.stdout + result.stderr).strip()}")
    return image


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

    def run(self, index, pretrim):
        """Waveforms of one calibration, as a dict of traces."""
        name = f"case{index:02d}"
        path = self.folder / f"{name}.sp"
        path.write_text(f"{self.title}\n.include {self.header}\n.include {self.netlist}\n"
                        f".param pretrim={pretrim:.6e} lsb={LSB:.6e}\n{self.body}")
        waveform = self.folder / WAVEFORM
        waveform.unlink(missing_ok=True)
        ngspice(self.folder, path, self.folder / f"{name}.log", FAILURE)

        time, values = read_wrdata(waveform)
        if values.shape[1] != len(SIGNALS):
            raise BenchError(f"{name}: {values.shape[1]} vectors in {WAVEFORM}, expected {len(SIGNALS)}")
        trace = dict(zip(SIGNALS, values.T))
        trace["time"] = time
        return trace


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", nargs="?", default="benches/logic.sp")
    arguments = parser.parse_args()

    failures = []
    try:
        bench = Bench(arguments.deck)
        for index, (group, error) in enumerate(cases(), start=1):
            pretrim = error * LSB
            trace = bench.run(index, pretrim)
            found, final, residual = check_calibration(trace, pretrim, LSB, RESOLUTION, PERIOD,
                                                       bench.threshold)
            print(f"case {index} ({group}): pretrim {pretrim * 1e3:+.4f} mV, code {final} "
                  f"(implied {implied_code(pretrim, LSB)}), residual {residual * 1e3:+.4f} mV")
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
