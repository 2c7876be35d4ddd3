#!/usr/bin/env python3
"""Tracking record on the VREFP model: the card at both ends of the temperature range, the power-up
search of mira_cal at one end and tracking through the conversions at the other, in both directions."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import patterns
from logic import FAILURE as COSIM_FAILURE, compile_logic
from model_card import NOMINAL, OSDI, ModelCard, card_parameters, fit_response, osdi_line
from measure.model import fine_step, parse_fine_levels, parse_levels
from measure.search import analysis_temperatures, initial_solution
from measure.settling import time_mean
from measure.track import (
    conversion_means,
    level_terms,
    lumped_charges,
    peak_to_peak,
    settling_count,
    write_record,
)
from measure.waveform import read_raw, read_trace
from runs import BenchError, cpu_seconds, environment, ngspice
from search import clock_source

ENDS = {"cold": -40.0, "hot": 125.0}
DIRECTIONS = (("cold", "hot"), ("hot", "cold"))

# error before trim, about ten coarse codes, so that the step's growth leaves about 1.5 mV
PRETRIM = 10e-3

LOW_CODE, HIGH_CODE = 16, 48
FINE_LOW, FINE_HIGH = 32, 64

# level transient of the block deck: the operating point's span and each step's
LEVEL_FIRST = 0.2e-6
LEVEL_SETTLE = 1.2e-6
LEVEL_TIMES = [LEVEL_FIRST + step * LEVEL_SETTLE for step in range(5)]

# the record: READY rises 17.35 us after reset is released at 330 ns, the handover is at 18 us
HANDOVER = 18e-6
CONVERSIONS = 3000
MEAN_SPAN = 100
CODE_SPAN = 500
BAND = 0.5e-3
MAX_STEP = 20e-9

# charge pattern: the system pattern, recorded over its codes once more with the first code
# repeated, so that every code's switching and the reset that follows it fall in one period
PATTERN = patterns.SYSTEM_CODES
PATTERN_START = 0.1e-6
PULSE = 1e-9

# each conversion's charge as five pulses: the sampling phase's at the opening of the sampling
# switch, groups 1 to 3 at their own edges, and groups 4 to 9 together at the edge of group 4,
# after LATCH, which rises 50 ns into every conversion
LUMPS = (
    (0, 4, patterns.SAMPLE_OPEN),
    (4, 5, 4 * patterns.BIT_PERIOD),
    (5, 6, 5 * patterns.BIT_PERIOD),
    (6, 7, 6 * patterns.BIT_PERIOD),
    (7, 13, 7 * patterns.BIT_PERIOD),
)

# ngspice's transient operating point cannot serve the block runs, because a failed point
# must stop the run rather than settle into another solution
NO_TRANSIENT_OP = "optran 1 1 1 0 1u 0"

START_CONTROL = """
.control
option temp={temperature:g}
{no_transient_op}
tran 1n 1n
.endc
.end
"""

BLOCKS_CONTROL = """
.control
option temp={temperature:g}
{no_transient_op}

* output impedance and the gate's share of vrefp, loop closed
alter @iinj[acmag] = 1
ac dec 20 1k 1g
let zr = real(v(vrefp,vrefn))
let zi = imag(v(vrefp,vrefn))
let gr = real(v(xmira.g)/v(vrefp,vrefn))
let gi = imag(v(xmira.g)/v(vrefp,vrefn))
wrdata impedance_{end}.txt zr zi gr gi

* replica loop from vref_in to the gate
alter @iinj[acmag] = 0
alter @vbandgap[acmag] = 1
ac dec 20 1k 1g
let hr = real(v(xmira.g)/v(vref_in))
let hi = imag(v(xmira.g)/v(vref_in))
wrdata loop_{end}.txt hr hi
alter @vbandgap[acmag] = 0

* levels
tran 1n {stop:g} 0 20n
let offset_uv = (v(vrefp) - v(vref_in))*1e6
{readings}
.endc
.end
"""


def run_deck(folder, name, deck, failure=None, temperature=None):
    """Run a deck in folder with the corner's header and netlist after its title line."""
    title, _, body = deck.partition("\n")
    path = folder / f"{name}.sp"
    path.write_text(f"{title}\n.include {environment('SIGNOFF_HEADER')}\n"
                    f".include {environment('SIGNOFF_NETLIST')}\n{body}")
    log = folder / f"{name}.log"
    text = ngspice(folder, path, log) if failure is None else ngspice(folder, path, log, failure)
    if temperature is not None:
        try:
            ran = analysis_temperatures(text)
        except ValueError as error:
            raise BenchError(f"{log.name}: {error}") from None
        if any(abs(value - temperature) > 1e-6 for value in ran):
            raise BenchError(f"{log.name} ran at {ran} C, not at {temperature:g} C")
    return text


def level_readings():
    """Control lines that print the level at the end of each step of the level transient."""
    steps = [("level", NOMINAL), ("level", LOW_CODE), ("level", HIGH_CODE), ("fine", FINE_LOW), ("fine", FINE_HIGH)]
    lines = []
    for (kind, code), at in zip(steps, LEVEL_TIMES):
        lines.append(f"meas tran {kind}{code} find offset_uv at={at:g}")
        lines.append(f'echo "{kind} {code} $&{kind}{code}"')
    return "\n".join(lines)


def end_card(folder, end):
    """Card of the transistors at one end of the temperature range, at the corner's process and supply.

    The first operating point at each end needs gmin stepping, so a 1 ns run finds it once, and its
    node voltages set every node of the impedance, loop and level runs, which then converge at once.
    """
    temperature = ENDS[end]
    deck = (ROOT / "benches" / "track_blocks.sp").read_text()
    deck += f".param first={LEVEL_FIRST:g} settle={LEVEL_SETTLE:g}\n"
    log = run_deck(folder, f"track_blocks_{end}_start",
                   deck + START_CONTROL.format(temperature=temperature, no_transient_op=NO_TRANSIENT_OP),
                   temperature=temperature)
    try:
        solution = initial_solution(log)
    except ValueError as error:
        raise BenchError(f"track_blocks_{end}_start.log: {error}") from None
    if abs(solution["xmira.vfb"] - solution["vref_in"]) > 1e-3:
        raise BenchError(f"operating point at {temperature:g} C failed")
    sets = "".join(f".nodeset v({node})={value:.9g}\n" for node, value in solution.items())

    control = BLOCKS_CONTROL.format(temperature=temperature, no_transient_op=NO_TRANSIENT_OP, end=end,
                                    stop=LEVEL_TIMES[-1], readings=level_readings())
    log = run_deck(folder, f"track_blocks_{end}", deck + sets + control, temperature=temperature)
    try:
        levels = parse_levels(log)
        fine_lsb = fine_step(parse_fine_levels(log), FINE_LOW, FINE_HIGH)
    except ValueError as error:
        raise BenchError(f"track_blocks_{end}.log: {error}") from None
    for code in (NOMINAL, LOW_CODE, HIGH_CODE):
        if code not in levels:
            raise BenchError(f"track_blocks_{end}.log has no level at code {code}")
    offset = levels[NOMINAL][-1]
    lsb = (levels[HIGH_CODE][-1] - levels[LOW_CODE][-1]) / (HIGH_CODE - LOW_CODE)
    if not 0.3e-3 < lsb < 3e-3 or not 0.02e-3 < fine_lsb < 0.2e-3:
        raise BenchError(f"steps of {lsb * 1e3:.3f} mV and {fine_lsb * 1e6:.1f} uV at {temperature:g} C "
                         "are no trim and fine steps")
    _, gm, tau, coupling, cdecap, rdecap, _ = fit_response(folder, f"impedance_{end}.txt", f"loop_{end}.txt")

    parameters = card_parameters(offset + PRETRIM, lsb, fine_lsb, gm, tau, coupling, cdecap, rdecap)
    figures = {
        f"offset_{end}_mv": offset * 1e3,
        f"lsb_{end}_mv": lsb * 1e3,
        f"fine_lsb_{end}_uv": fine_lsb * 1e6,
        f"gm_{end}_ms": gm * 1e3,
    }
    return ModelCard("mira_vrefp", parameters, figures)


def charge_pattern(folder):
    """PWL source of the bench CDAC's charge over one period of the pattern, and its mean a conversion."""
    codes = list(PATTERN) + [PATTERN[0]]
    command = "python3 benches/patterns.py system --codes " + " ".join(map(str, codes))
    (folder / "track_pattern.inc").write_text(patterns.render(codes, command))
    stop = PATTERN_START + len(codes) * patterns.CONVERSION_PERIOD
    deck = (ROOT / "benches" / "track_charge.sp").read_text().replace("@STOP@", f"{stop:.6g}")
    run_deck(folder, "track_charge", deck)
    time, current = read_trace(folder / "track_charge.txt")

    starts = patterns.conversion_starts(PATTERN_START + patterns.CONVERSION_PERIOD, len(PATTERN))
    charges = lumped_charges(time, current, starts, LUMPS, patterns.BIT_PERIOD)
    points = []
    for conversion, lumps in enumerate(charges):
        for (_, _, edge), charge in zip(LUMPS, lumps):
            at = conversion * patterns.CONVERSION_PERIOD + edge
            points += [(at, 0.0), (at + PULSE / 2, 2 * charge / PULSE), (at + PULSE, 0.0)]
    points = [(0.0, 0.0)] + points + [(len(PATTERN) * patterns.CONVERSION_PERIOD, 0.0)]
    pairs = "\n".join(f"+ {at:.6e} {level:.6e}" for at, level in points)
    lines = (f"* charge of the system pattern, {len(PATTERN)} conversions, "
             f"mean {np.sum(charges) / len(PATTERN) * 1e12:.4f} pC a conversion\n"
             f"vcharge charge 0 pwl(\n{pairs}) r=0 td={{handover}}\n")
    (folder / "track_charge.inc").write_text(lines)
    return np.sum(charges) / len(PATTERN)


def record(folder, image, search, track, name):
    """Search at the search end's card, then tracking at the tracking end's, as one transient."""
    terms = {key: search.parameters[key] for key in ("offset", "lsb", "fine_lsb")}
    ends = (f"{track.text}\n"
            f".param level_offset={terms['offset'] - track.parameters['offset']:.9g}"
            f" level_lsb={terms['lsb'] - track.parameters['lsb']:.9g}"
            f" level_fine_lsb={terms['fine_lsb'] - track.parameters['fine_lsb']:.9g}\n")
    (folder / f"{name}_ends.inc").write_text(ends)
    stop = HANDOVER + CONVERSIONS * patterns.CONVERSION_PERIOD + 10e-9
    (folder / "track_clock.txt").write_text(clock_source(stop))
    deck = (ROOT / "benches" / "track.sp").read_text()
    for placeholder, value in (("@NAME@", name), ("@MIRA_CAL_VVP@", str(image)), ("@MIRA_MODEL_OSDI@", str(OSDI)),
                               ("@STOP@", f"{stop:.6g}"), ("@STEP@", f"{MAX_STEP:g}")):
        deck = deck.replace(placeholder, value)
    (folder / f"{name}.raw").unlink(missing_ok=True)
    run_deck(folder, name, deck, COSIM_FAILURE)
    time, traces = read_raw(folder / f"{name}.raw")

    threshold = float(environment("SIGNOFF_DVDD")) / 2
    ready = np.flatnonzero(traces["v(ready)"] > threshold)
    if ready.size == 0 or time[ready[0]] > HANDOVER:
        raise BenchError(f"{name}: READY did not rise before the handover")
    starts = patterns.conversion_starts(HANDOVER, CONVERSIONS)
    error = traces["v(vrefp)"] - traces["v(vref_in)"]
    means = conversion_means(time, error, starts, patterns.CONVERSION_PERIOD)
    ends = starts + patterns.CONVERSION_PERIOD
    fine = np.round(np.interp(ends, time, traces["v(fine)"]))
    coarse = np.interp(HANDOVER - 10e-9, time, traces["v(coarse)"])
    searched_fine = round(np.interp(HANDOVER - 10e-9, time, traces["v(fine)"]))
    write_record(folder / f"{name}.txt", fine, means)
    idle = time_mean(time, error, HANDOVER - 1e-6, HANDOVER)
    return {
        "search_code": round(coarse - 0.5),
        "search_fine": searched_fine,
        "search_error_mv": idle * 1e3,
        "handover_step_mv": -level_terms(search.parameters, track.parameters, coarse, searched_fine) * 1e3,
        "error_mv": float(np.mean(means[-MEAN_SPAN:])) * 1e3,
        "conversions": settling_count(means, BAND),
        "code_pp": peak_to_peak(fine[-CODE_SPAN:]),
        "fine_end": int(fine[-1]),
        "limit": int(np.any(traces["v(track_limit)"][time > HANDOVER] > threshold)),
    }


def main():
    times = {}
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        osdi_line()
        image = compile_logic(folder)

        cards = {}
        for end in ENDS:
            cards[end] = end_card(folder, end)
            (folder / f"track_card_{end}.inc").write_text(cards[end].text + "\n")
            times[f"blocks at {ENDS[end]:g} C"] = cpu_seconds()
        charge = charge_pattern(folder)
        times["charge pattern"] = cpu_seconds()

        results = {}
        for search, track in DIRECTIONS:
            name = f"track_{search}_to_{track}"
            results[name] = record(folder, image, cards[search], cards[track], name)
            times[f"record {search} to {track}"] = cpu_seconds()
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"track: {error}")

    previous = 0.0
    for step, total in times.items():
        print(f"ngspice CPU time, {step}: {total - previous:.1f} s")
        previous = total
    print(f"ngspice CPU time, all: {previous:.1f} s")
    for end in ENDS:
        for key, value in cards[end].figures.items():
            print(f"{key} = {value:.6g}")
    print(f"charge_pc = {charge * 1e12:.4f}")
    for name, result in results.items():
        direction = name.removeprefix("track_")
        print(f"search_code_{direction} = {result['search_code']}")
        print(f"search_fine_{direction} = {result['search_fine']}")
        print(f"search_error_{direction}_mv = {result['search_error_mv']:.4f}")
        print(f"handover_step_{direction}_mv = {result['handover_step_mv']:.4f}")
        print(f"track_fine_{direction} = {result['fine_end']}")
        print(f"track_limit_{direction} = {result['limit']}")
        print(f"track_conversions_{direction} = {result['conversions']}")
        print(f"track_code_pp_{direction} = {result['code_pp']:.0f}")
        print(f"track_error_{direction}_mv = {result['error_mv']:.4f}")
    errors = [result["error_mv"] for result in results.values()]
    print(f"track_error_mv = {errors[int(np.argmax(np.abs(errors)))]:.4f}")
    print(f"track_conversions = {max(result['conversions'] for result in results.values())}")
    print(f"track_code_pp = {max(result['code_pp'] for result in results.values()):.0f}")


if __name__ == "__main__":
    main()
