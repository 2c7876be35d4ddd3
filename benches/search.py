#!/usr/bin/env python3
"""Trim search as one transient under mira_cal, then the settled level of each trial code.

Usage: python3 benches/search.py DECK [--balance CODE | --offset VOLTS] [--held]
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.search import (
    FINE_CENTRE,
    FINE_STEPS,
    HALF,
    STEPS,
    analysis_temperatures,
    codes_at,
    end_state,
    fine_codes_at,
    initial_solution,
    parse_levels,
    pulse_count,
    settle_at_latch,
    trial_steps,
)
from measure.waveform import read_wrdata
from runs import BenchError, cpu_seconds, environment, ngspice, run_text

NOMINAL = 32
CLOCK_PERIOD = 100e-9
FIRST_EDGE = 50e-9

# the last coarse decision clears its bit at 13.05 us, TRIM_HALF rises at 13.15 us with
# the first of the fine steps, and the last fine decision clears its bit at 17.05 us
STOP = 17.2e-6
# the search transient runs first at ngspice's default reltol, which reads VREFP at every
# LATCH within a few microvolts of the deck's reltol of 1e-4 in half the time; a search
# that stops with "timestep too small" in a latch decision, or with d_cosim's "time reversal"
# where ngspice stepped back behind a clock edge that mira_cal had already taken, is run again
# at the deck's reltol and then at the next maximum step, because both depend on where the
# steps fall
RELAXED = ".option reltol=1e-3\n"
ATTEMPTS = ((RELAXED, 50e-9), ("", 50e-9), ("", 10e-9), ("", 20e-9))

# every run reads the same netlist with the same seed and so the same mismatch draw,
# which the level at the nominal code must confirm against the search run's start
SAME_LEVEL = 1e-6
# KLU takes about a tenth less time in the search transient and a fifth less in an
# operating point, but it failed the first operating point of 2 of 100 mismatch seeds
# at typical where the default solver found it, so a run that fails with KLU runs
# again with the default solver
KLU = ".option klu\n"

# a level outside this window is a failed operating point
LEVEL_WINDOW = (0.9, 1.1)

# --balance sets voffset in series with the OTA input so that the level at its code
# settles a quarter LSB above VREF_IN
BALANCE_MARGIN = 0.25e-3

# the fine search tries offsets from FINE_LOW, from FINE_FIRST down, so its first trial is
# the centre code
FINE_FIRST = 16
FINE_LOW = FINE_CENTRE - FINE_FIRST

# --held reads the searched code again at each end of the temperature range that the
# search did not run at
ENDS = {"cold": -40.0, "hot": 125.0}

BITS = [f"v(trim{bit})" for bit in range(6)]
SEGMENTS = [f"v(fine_seg{line})" for line in range(5)]
DIVIDERS = [f"v(fine_div{line})" for line in range(15)]
TRACES = ["v(vrefp)", "v(vref_in)", "v(latch)", "v(az)", *BITS, "v(trim_half)", "v(ready)", *SEGMENTS, *DIVIDERS]

# ngspice's transient operating point cannot serve any run here, because it runs
# mira_cal's simulation, which runs once, so a failed operating point stops the run
# at once instead of falling back to it
NO_TRANSIENT_OP = "optran 1 1 1 0 1u 0"

SEARCH_CONTROL = """
.control
* XSPICE lowers trtol to 1 for the whole circuit, so it is set back to ngspice's default
set xtrtol=7
{no_transient_op}
{prelude}save {traces}
tran 1n {stop} 0 {step}
wrnodev {name}_end.ic
wrdata {name}.txt {traces}
.endc
.end
"""

# a short run at ngspice's default reltol, whose initial solution gives node sets for a
# search whose first operating point failed at reltol=1e-4
START_CONTROL = """
.control
set xtrtol=7
{no_transient_op}
{prelude}option reltol=1e-3
tran 1n 1n
.endc
.end
"""

LEVEL_CONTROL = """
.control
{no_transient_op}
{prelude}alter vcode dc = {code}
alter vfine dc = {fine}
op
echo "level {code} {fine} $curplot"
print v(vrefp) v(vref_in)
.endc
.end
"""

# node sets for the operating points, from the search run's own operating point
# the bench's code lines and the logic are left free, and each trim cell takes the
# voltages of a cell in the same state at the nominal code; the fine dac's lines and
# cells are left free, since their states follow the fine code
SKIPPED = re.compile(r"#|^xcal\.|(^|\.)(trim|trimb|cal|bench|fine)\w*$|\.xf[sd]\d+\.")
# the extracted core's nets that Magic named are flat and pair with no cell, so they take
# node sets only at the code of the solution that they come from
FLAT = re.compile(r"\.[aw]_n?\d+_n?\d+$")
# node sets from the search's end state serve the levels at the searched code and fine
# code, where every cell is in the state that it ends in, so only the driven lines and the
# logic are left free
DRIVEN = re.compile(r"#|^xcal\.|(^|\.)(trim|trimb|cal|bench|fine)\w*$")
CELL = re.compile(r"\.xtc(\d)_\d+\.(\w+)$")
HALF_CELL = re.compile(r"\.xth\.(\w+)$")


def clock_source(stop):
    """d_source lines of the 10 MHz clock, low at time 0 and rising at 50 ns."""
    lines = ["0 0s"]
    edge = FIRST_EDGE
    while edge < stop:
        lines.append(f"{edge:.6e} 1s")
        lines.append(f"{edge + CLOCK_PERIOD / 2:.6e} 0s")
        edge += CLOCK_PERIOD
    return "\n".join(lines) + "\n"


def node_sets(solution, code, nominal):
    """Node sets for the operating point at a code, from the operating point at the nominal code."""
    on, off = {}, {}
    for name, value in solution.items():
        cell = CELL.search(name)
        if cell:
            template = on if (nominal >> int(cell[1])) & 1 else off
            template.setdefault(cell[2], value)

    sets = {}
    for name, value in solution.items():
        if SKIPPED.search(name) or (code != nominal and FLAT.search(name)):
            continue
        cell = CELL.search(name)
        half = HALF_CELL.search(name)
        if cell:
            template, inner = (on if (code >> int(cell[1])) & 1 else off), cell[2]
        elif half:
            template, inner = (on if code >= HALF else off), half[1]
        else:
            sets[name] = value
            continue
        if inner in template:
            sets[name] = template[inner]
    return sets


def same_state_sets(state):
    """Node sets for an operating point in the state that a run ended in."""
    return {name: value for name, value in state.items() if not DRIVEN.search(name)}


def nodeset_lines(sets):
    """.nodeset lines of node voltages."""
    return "".join(f".nodeset v({node})={value:.6g}\n" for node, value in sets.items())


class Bench:
    def __init__(self, deck):
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.threshold = float(environment("SIGNOFF_DVDD")) / 2
        self.deck = (ROOT / deck).read_text()
        self.offset = None
        self.temperature = None
        (self.folder / "clock.txt").write_text(clock_source(STOP + CLOCK_PERIOD))

    def run(self, name, extra, control):
        title, _, body = self.deck.partition("\n")
        path = self.folder / f"{name}.sp"
        path.write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}\n{extra}{control}")
        text = ngspice(self.folder, path, self.folder / f"{name}.log")
        if self.temperature is not None:
            try:
                ran = analysis_temperatures(text)
            except ValueError as error:
                raise BenchError(f"{name}.log: {error}") from None
            if any(abs(value - self.temperature) > 1e-6 for value in ran):
                raise BenchError(f"{name}.log ran at {ran} C, not at {self.temperature:g} C")
        return text

    @property
    def prelude(self):
        """Control lines ahead of every analysis: the temperature and the offset at the OTA input."""
        lines = ""
        if self.temperature is not None:
            lines += f"option temp={self.temperature:g}\n"
        if self.offset is not None:
            lines += f"alter voffset dc = {self.offset:.7g}\n"
        return lines

    def level(self, code, solution=None, name="level", fine=FINE_CENTRE, state=None):
        """Settled VREFP and VREF_IN at one code and fine code, by an operating point.

        Node sets come from the state at the end of the search where that is given, at the
        searched code, and otherwise from the solution at the nominal code, cell by cell."""
        sets = ""
        if state is not None:
            sets = nodeset_lines(same_state_sets(state))
        elif solution is not None:
            sets = nodeset_lines(node_sets(solution, code, NOMINAL))
        control = LEVEL_CONTROL.format(prelude=self.prelude, code=code, fine=fine, no_transient_op=NO_TRANSIENT_OP)
        label = f"{name}_{code}" if fine == FINE_CENTRE else f"{name}_{code}_{fine}"
        try:
            text = self.run(label, KLU + sets, control)
        except BenchError:
            # the node sets are a guess from another code's cells, and a guess that
            # starts the iteration far from the solution can stall every method of
            # the operating point, so the point is found again from ngspice's own
            # start, with the default solver, which found points where KLU failed
            again = "without the node sets and " if sets else ""
            print(f"{name} at code {code} and fine code {fine} failed with KLU"
                  f"{' from the node sets' if sets else ''}, see {label}.log; run again {again}with the default solver")
            text = self.run(f"{label}_free", "", control)
        found = parse_levels(text)
        if list(found) != [(code, fine)]:
            raise BenchError(f"{label}.log printed levels at codes {list(found)}")
        _, vrefp, vref_in = found[(code, fine)]
        if not LEVEL_WINDOW[0] < vrefp < LEVEL_WINDOW[1]:
            raise BenchError(f"level {vrefp:.6f} V at code {code} and fine code {fine} is a failed operating point")
        return vrefp, vref_in

    def balance(self, code):
        """Offset at the OTA input that puts the level at a code a quarter LSB above VREF_IN."""
        vrefp, vref_in = self.level(code, name="balance")
        self.offset = vref_in + BALANCE_MARGIN - vrefp
        return self.offset

    def start_sets(self, name):
        """Node sets for the search's first operating point, from a run at ngspice's default reltol."""
        log = self.run(f"{name}_start", "", START_CONTROL.format(prelude=self.prelude, no_transient_op=NO_TRANSIENT_OP))
        try:
            solution = initial_solution(log)
        except ValueError as error:
            raise BenchError(f"{name}_start.log: {error}") from None
        return nodeset_lines(node_sets(solution, NOMINAL, NOMINAL))

    def search(self, name="search"):
        traces = " ".join(TRACES)
        klu = True
        sets = ""
        attempt = 0
        while True:
            tolerance, step = ATTEMPTS[attempt]
            try:
                log = self.run(name, (KLU if klu else "") + sets + tolerance,
                               SEARCH_CONTROL.format(prelude=self.prelude, traces=traces, name=name,
                                                     stop=f"{STOP:g}", step=f"{step:g}",
                                                     no_transient_op=NO_TRANSIENT_OP))
                break
            except BenchError:
                text = run_text(self.folder / f"{name}.log").lower()
                first = "initial transient solution" not in text
                if first and klu:
                    print(f"search: the first operating point failed with KLU, see {name}.log; "
                          "run again with the default solver")
                    klu = False
                    continue
                if first and not sets:
                    print("search: the first operating point failed, run again from node sets "
                          f"found at ngspice's default reltol, see {name}_start.log")
                    sets = self.start_sets(name)
                    continue
                stalled = "timestep too small" in text or "time reversal" in text
                if not stalled or attempt == len(ATTEMPTS) - 1:
                    raise
                relaxed = " and the default reltol" if tolerance else ""
                print(f"search stalled at a maximum step of {step * 1e9:g} ns{relaxed}, run again")
                attempt += 1
        time, values = read_wrdata(self.folder / f"{name}.txt")
        if values.shape[1] != len(TRACES):
            raise BenchError(f"{name}.txt has {values.shape[1]} vectors, expected {len(TRACES)}")
        trace = dict(zip(TRACES, values.T))
        bits = [trace[bit] for bit in BITS]

        segments = [trace[line] for line in SEGMENTS]
        dividers = [trace[line] for line in DIVIDERS]

        latches, codes, at_latch = trial_steps(time, trace["v(vrefp)"], trace["v(latch)"], bits,
                                               self.threshold, STEPS + FINE_STEPS)
        fines = fine_codes_at(time, segments, dividers, latches, self.threshold)
        for step, code in enumerate(codes[:STEPS]):
            if not code & (NOMINAL >> step):
                raise BenchError(f"step {step + 1} tried code {code} without its trial bit")
            if fines[step] != FINE_CENTRE:
                raise BenchError(f"step {step + 1} ran at fine code {fines[step]}, not {FINE_CENTRE}")
        final = int(codes_at(time, bits, time[-1], self.threshold)[0])
        for step, fine in enumerate(fines[STEPS:]):
            if codes[STEPS + step] != final:
                raise BenchError(f"fine step {step + 1} ran at code {codes[STEPS + step]}, not the searched {final}")
            if not (fine - FINE_LOW) & (FINE_FIRST >> step):
                raise BenchError(f"fine step {step + 1} tried fine code {fine} without its trial bit")
        if pulse_count(time, trace["v(az)"], self.threshold) != STEPS + FINE_STEPS:
            raise BenchError(f"AZ did not pulse {STEPS + FINE_STEPS} times")
        if trace["v(trim_half)"][-1] < self.threshold:
            raise BenchError("TRIM_HALF is still low when the transient stops")
        if trace["v(ready)"][-1] < self.threshold:
            raise BenchError("READY is still low when the transient stops")
        final_fine = int(fine_codes_at(time, segments, dividers, time[-1], self.threshold)[0])
        # the first fine step runs at the searched code with the half-LSB cell and the fine
        # code at its centre, so its LATCH reads the error that the coarse search leaves
        coarse_error = at_latch[STEPS] - np.interp(latches[STEPS], time, trace["v(vref_in)"])
        settings = [(int(code), FINE_CENTRE) for code in codes[:STEPS]]
        settings += [(final + HALF, int(fine)) for fine in fines[STEPS:]]
        start = (trace["v(vrefp)"][0], trace["v(vref_in)"][0])
        try:
            state = end_state((self.folder / f"{name}_end.ic").read_text())
        except ValueError as error:
            raise BenchError(f"{name}_end.ic: {error}") from None
        return latches, settings, at_latch, (final, final_fine), coarse_error, start, initial_solution(log), state


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    offsets = parser.add_mutually_exclusive_group()
    offsets.add_argument("--balance", type=int, metavar="CODE",
                         help="set voffset so that VREFP at CODE settles just above VREF_IN")
    offsets.add_argument("--offset", type=float, metavar="VOLTS", help="set voffset to this value")
    parser.add_argument("--held", action="store_true",
                        help="read the searched code at the ends of the temperature range the search did not run at")
    parser.add_argument("--no-trials", action="store_true",
                        help="leave out the settled levels of the trial codes, and so settle_at_latch")
    arguments = parser.parse_args()

    try:
        bench = Bench(arguments.deck)
        # a mismatch sample is judged on its DC error alone, so the settled levels of the
        # trial codes, which only settle_at_latch needs, are left out there, and so is the
        # level at code 32, which checks the search's first operating point against an
        # operating point of its own, a check the runs without mismatch keep
        sampled = "_mismatch" in Path(bench.header).read_text()
        settling = not sampled and not arguments.no_trials
        if arguments.balance is not None:
            bench.balance(arguments.balance)
        elif arguments.offset is not None:
            bench.offset = arguments.offset
        balanced = cpu_seconds()

        latches, settings, at_latch, (final, final_fine), coarse_error, start, solution, state = bench.search()
        searched = cpu_seconds() - balanced

        nominal = (NOMINAL, FINE_CENTRE)
        searched_setting = (final + HALF, final_fine)
        if settling:
            trials = list(dict.fromkeys(settings))
        else:
            trials = [] if sampled else [nominal]
        levels = {setting: bench.level(setting[0], solution, fine=setting[1])
                  for setting in trials if setting != searched_setting}
        levels[searched_setting] = bench.level(searched_setting[0], fine=searched_setting[1], state=state)
        if nominal in levels and abs(levels[nominal][0] - start[0]) > SAME_LEVEL:
            raise BenchError(f"level at code {NOMINAL} is {levels[nominal][0]:.7f} V in its own run "
                             f"and {start[0]:.7f} V in the search run")
        if settling:
            settled = np.array([levels[setting][0] for setting in settings])
            worst, _ = settle_at_latch(at_latch, settled)
        final_vrefp, final_vref_in = levels[searched_setting]

        held = {}
        if arguments.held:
            own = float(environment("SIGNOFF_TEMP"))
            for end, temperature in ENDS.items():
                if abs(temperature - own) > 1:
                    bench.temperature = temperature
                    held[end] = bench.level(final + HALF, name=f"held_{end}", fine=final_fine, state=state)
        leveled = cpu_seconds() - searched - balanced
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"search: {error}")

    if bench.offset is not None:
        print(f"offset at the OTA input {bench.offset * 1e3:.4f} mV")
    if arguments.balance is not None:
        print(f"code {arguments.balance} settles {BALANCE_MARGIN * 1e3:g} mV above VREF_IN, {balanced:.1f} s")
    for step, (code, fine) in enumerate(settings):
        against = f" against {settled[step] * 1e3:.4f} mV settled" if settling else ""
        print(f"step {step + 1}: code {code}, fine code {fine}, LATCH at {latches[step] * 1e6:.4f} us, "
              f"VREFP {at_latch[step] * 1e3:.4f} mV{against}")
    print(f"ngspice CPU time: search {searched:.1f} s, {len(levels) + len(held)} levels {leveled:.1f} s")
    if sampled:
        print("mismatch sample: the trial codes' settled levels and the check of the level at code 32 are "
              "left out, settle_at_latch is judged without mismatch")
    elif not settling:
        print("the trial codes' settled levels are left out (--no-trials)")
    print(f"error_before_trim_mv = {(start[0] - start[1]) * 1e3:.4f}")
    print(f"final_code = {final}")
    print(f"final_fine_code = {final_fine}")
    print(f"coarse_error_mv = {coarse_error * 1e3:.4f}")
    print(f"dc_error_mv = {(final_vrefp - final_vref_in) * 1e3:.4f}")
    if settling:
        print(f"settle_at_latch_mv = {worst * 1e3:.4f}")
    for end, (vrefp, vref_in) in held.items():
        print(f"held_error_{end}_mv = {(vrefp - vref_in) * 1e3:.4f}")


if __name__ == "__main__":
    main()
