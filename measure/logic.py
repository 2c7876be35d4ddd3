"""Checks of calibrations and tracking of mira_cal around the VREFP model, read from its waveforms."""

import math
from dataclasses import dataclass, field

import numpy as np

NOMINAL = 32
CODES = 64
STEPS = 6
STEP_CYCLES = 16

FINE_CENTRE = 48
FINE_CODES = 96
FINE_FIRST_TRIAL = 32
FINE_SEARCH_CODES = 32
FINE_STEPS = 5
FINE_CYCLES = 8
FULL_COUNT = 4

# cycles counted from the first rising CLK edge after RST_N is released (cycle 0)
ON_FIRST = 2
SEARCH_FIRST = 34
AZ_CYCLES = (6, 9)
LATCH_CYCLE = 12
DECIDE_CYCLE = 15
HALF_FIRST = SEARCH_FIRST + STEPS * STEP_CYCLES
FINE_AZ_CYCLES = (0, 1)
FINE_LATCH_CYCLE = 4
FINE_DECIDE_CYCLE = 7
READY_CYCLE = HALF_FIRST + FINE_STEPS * FINE_CYCLES
GAP_CYCLES = 2
LAST_CYCLE = READY_CYCLE + 2

# edges pass two 50 ps bridges and the d_cosim delay, and ngspice at times takes
# a 1 ns step across a CLK edge, which puts that edge and its outputs 1 ns late
EDGE_TOLERANCE = 2e-9

TRIM = tuple(f"trim{bit}" for bit in range(6))
FINE_SEG = tuple(f"fine_seg{line}" for line in range(5))
FINE_DIV = tuple(f"fine_div{line}" for line in range(15))
SIGNALS = ("vrefp", "vref_in", "clk", "rst_n", "track", "vnoise", "comp", *TRIM, "trim_half",
           *FINE_SEG, *FINE_DIV, "az", "latch", "ready", "track_limit", "comp_on")
LEVELS = (("az", "AZ"), ("latch", "LATCH"), ("trim_half", "TRIM_HALF"), ("ready", "READY"),
          ("comp_on", "COMP_ON"), ("track_limit", "TRACK_LIMIT"))


def edges(time, signal, threshold, rising=True):
    """Times at which a signal rises (or falls) through the threshold, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    t0, t1 = time[index - 1], time[index]
    v0, v1 = signal[index - 1], signal[index]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def level_error(pretrim, lsb, code, half=0, fine=FINE_CENTRE, fine_lsb=0.0):
    """VREFP - VREF_IN of the model at a code."""
    return pretrim + lsb * (code - NOMINAL + 0.5 * half) + fine_lsb * (fine - FINE_CENTRE)


def implied_code(pretrim, lsb):
    """Largest code whose level lies below VREF_IN, held to the code range."""
    balance = NOMINAL - pretrim / lsb
    return min(max(math.ceil(balance) - 1, 0), CODES - 1)


def within_reach(pretrim, lsb):
    """Whether the search can bring the error within half an LSB."""
    return -(CODES - NOMINAL) <= pretrim / lsb < NOMINAL


def allowed_codes(pretrim, lsb, resolution):
    """Final codes that a comparator of the given resolution can reach."""
    allowed = []
    for code in range(CODES):
        below = code == 0 or level_error(pretrim, lsb, code) < resolution
        above = code == CODES - 1 or level_error(pretrim, lsb, code + 1) > -resolution
        if below and above:
            allowed.append(code)
    return allowed


def trial_codes(pretrim, lsb, resolution):
    """Trial code of every step of an exact search, or None when a decision lies within the resolution."""
    code, trials = 0, []
    for step in range(STEPS):
        trial = code | (NOMINAL >> step)
        error = level_error(pretrim, lsb, trial)
        if abs(error) <= resolution:
            return None
        trials.append(trial)
        if error < 0:
            code = trial
    return trials


def allowed_fine(error, fine_lsb, resolution):
    """Final fine codes of the search that a comparator of the given resolution can reach.

    error is VREFP - VREF_IN with TRIM_HALF on and the fine code at its centre.
    """
    first, last = FINE_FIRST_TRIAL, FINE_FIRST_TRIAL + FINE_SEARCH_CODES - 1
    allowed = []
    for fine in range(first, last + 1):
        below = fine == first or error + fine_lsb * (fine - FINE_CENTRE) < resolution
        above = fine == last or error + fine_lsb * (fine + 1 - FINE_CENTRE) > -resolution
        if below and above:
            allowed.append(fine)
    return allowed


def fine_trials(error, fine_lsb, resolution):
    """Trial fine code of every fine step of an exact search, or None when a decision lies within the resolution."""
    offset, trials = 0, []
    for step in range(FINE_STEPS):
        trial = offset | (FINE_SEARCH_CODES // 2 >> step)
        level = error + fine_lsb * (FINE_FIRST_TRIAL + trial - FINE_CENTRE)
        if abs(level) <= resolution:
            return None
        trials.append(FINE_FIRST_TRIAL + trial)
        if level < 0:
            offset = trial
    return trials


def code_at(trace, at, threshold):
    """Trim code read from the six bit lines at the given times."""
    time = trace["time"]
    at = np.atleast_1d(np.asarray(at, dtype=float))
    codes = np.zeros(at.size, dtype=int)
    for bit, name in enumerate(TRIM):
        codes += (np.interp(at, time, trace[name]) > threshold).astype(int) << bit
    return codes


def fine_at(trace, at, threshold):
    """Fine code read from the thermometer lines at the given times, -1 where they hold no thermometer code."""
    time = trace["time"]
    at = np.atleast_1d(np.asarray(at, dtype=float))

    def count(names):
        lines = np.array([np.interp(at, time, trace[name]) > threshold for name in names])
        ones = lines.sum(axis=0)
        # a thermometer code has its ones at the bottom
        valid = np.all(lines == (np.arange(len(names))[:, None] < ones[None, :]), axis=0)
        return ones, valid

    segments, valid_segments = count(FINE_SEG)
    branches, valid_branches = count(FINE_DIV)
    return np.where(valid_segments & valid_branches, 16 * segments + branches, -1)


def cycle_name(cycle):
    if SEARCH_FIRST <= cycle < HALF_FIRST:
        step, within = divmod(cycle - SEARCH_FIRST, STEP_CYCLES)
        return f"cycle {within} of step {step + 1}"
    if HALF_FIRST <= cycle < READY_CYCLE:
        step, within = divmod(cycle - HALF_FIRST, FINE_CYCLES)
        return f"cycle {within} of fine step {step + 1}"
    return f"cycle {cycle}"


@dataclass
class Expected:
    """Outputs of mira_cal cycle by cycle, with the decisions that led to them."""
    code: np.ndarray
    fine: np.ndarray
    levels: dict
    decisions: list = field(default_factory=list)
    moves: list = field(default_factory=list)


def expected_sequence(cycles, track_on, decide):
    """Outputs of mira_cal in each cycle after the release of RST_N.

    track_on[cycle] is TRACK as the sequence sees it in that cycle, that is, as
    sampled on the rising edge two cycles earlier. decide(cycle, code, half, fine)
    returns whether COMP is high after the LATCH of that cycle.
    """
    code = np.full(cycles, NOMINAL)
    fine = np.full(cycles, FINE_CENTRE)
    levels = {name: np.zeros(cycles, dtype=bool) for name, _ in LEVELS}
    result = Expected(code, fine, levels)

    decided, offset, current, tally, rhythm = 0, 0, FINE_CENTRE, 0, 0
    above, active = False, False
    for cycle in range(cycles):
        trim, az, latch, on = (NOMINAL if cycle < SEARCH_FIRST else decided), False, False, cycle >= ON_FIRST
        if SEARCH_FIRST <= cycle < HALF_FIRST:
            step, within = divmod(cycle - SEARCH_FIRST, STEP_CYCLES)
            trim = decided | (NOMINAL >> step)
            az = AZ_CYCLES[0] <= within <= AZ_CYCLES[1]
            latch = within == LATCH_CYCLE
            if latch:
                above = decide(cycle, trim, 0, current)
                result.decisions.append((cycle, above))
            if within == DECIDE_CYCLE:
                if not above:
                    decided = trim
                trim = decided
        elif HALF_FIRST <= cycle < READY_CYCLE:
            step, within = divmod(cycle - HALF_FIRST, FINE_CYCLES)
            trial = offset | (FINE_SEARCH_CODES // 2 >> step)
            current = FINE_FIRST_TRIAL + trial
            az = FINE_AZ_CYCLES[0] <= within <= FINE_AZ_CYCLES[1]
            latch = within == FINE_LATCH_CYCLE
            if latch:
                above = decide(cycle, trim, 1, current)
                result.decisions.append((cycle, above))
            if within == FINE_DECIDE_CYCLE:
                if not above:
                    offset = trial
                current = FINE_FIRST_TRIAL + offset
        elif cycle >= READY_CYCLE:
            # the rhythm starts at cycle 0 whenever TRACK comes on
            rhythm = (rhythm + 1) % STEP_CYCLES if active and cycle > READY_CYCLE else 0
            active = bool(track_on[cycle])
            on = active
            if not active:
                tally = 0
            else:
                az = AZ_CYCLES[0] <= rhythm <= AZ_CYCLES[1]
                latch = rhythm == LATCH_CYCLE
                if latch:
                    above = decide(cycle, trim, 1, current)
                    result.decisions.append((cycle, above))
                if rhythm == DECIDE_CYCLE:
                    tally += -1 if above else 1
                    if abs(tally) == FULL_COUNT:
                        moved = min(max(current + tally // FULL_COUNT, 0), FINE_CODES - 1)
                        if moved != current:
                            result.moves.append((cycle, moved))
                        current, tally = moved, 0

        code[cycle], fine[cycle] = trim, current
        levels["az"][cycle], levels["latch"][cycle], levels["comp_on"][cycle] = az, latch, on
        levels["trim_half"][cycle] = cycle >= HALF_FIRST
        levels["ready"][cycle] = cycle >= READY_CYCLE
        levels["track_limit"][cycle] = cycle >= READY_CYCLE and current in (0, FINE_CODES - 1)
    return result


@dataclass
class Segment:
    """One calibration from a release of RST_N, up to the next assertion or the end of the trace."""
    first: float
    cycles: int
    offset: float
    code: int = -1
    fine: int = -1
    residual: float = math.nan
    ready_residual: float = math.nan
    fine_codes: np.ndarray = None
    moves: list = field(default_factory=list)
    ambiguous: int = 0


@dataclass
class Result:
    failures: list
    segments: list

    @property
    def final(self):
        return self.segments[-1].code

    @property
    def residual(self):
        return self.segments[-1].residual


def check_segment(trace, first, cycles, interrupted, pretrim, lsb, fine_lsb, resolution, period, threshold):
    """Failures of one calibration and the tracking after it, and its segment."""
    time = trace["time"]
    failures = []
    index = np.arange(cycles)
    starts = first + index * period
    samples = starts + 0.5 * period
    codes = code_at(trace, samples, threshold)
    fines = fine_at(trace, samples, threshold)
    seen = {name: np.interp(samples, time, trace[name]) > threshold for name, _ in LEVELS}

    # the search must see a fixed level, so the level of a segment is read at its first trial
    noise = np.interp(starts, time, trace["vnoise"])
    search = slice(min(SEARCH_FIRST, cycles), min(READY_CYCLE, cycles))
    if noise[search].size and np.ptp(noise[search]) > resolution / 10:
        raise ValueError("vnoise moves during the search")
    offset = pretrim + (noise[search][0] if noise[search].size else 0.0)
    segment = Segment(first, cycles, offset, fine_codes=fines)

    # TRACK as sampled on each rising edge, seen by the sequence two cycles later
    sampled = np.interp(starts, time, trace["track"]) > threshold
    track_on = np.zeros(cycles, dtype=bool)
    track_on[2:] = sampled[:-2]

    comp = np.interp(samples, time, trace["comp"]) > threshold
    wrong = []

    # the bench comparator is checked on the codes that mira_cal put out, the
    # sequence is followed on the codes that it should have put out
    def decide(cycle, code, half, fine):
        seen_level = level_error(pretrim, lsb, codes[cycle], int(seen["trim_half"][cycle]), fines[cycle],
                                 fine_lsb) + noise[cycle]
        if fines[cycle] >= 0 and abs(seen_level) > resolution and bool(comp[cycle]) != (seen_level > 0):
            wrong.append((cycle, seen_level))
        level = level_error(pretrim, lsb, code, half, fine, fine_lsb) + noise[cycle]
        if abs(level) <= resolution:
            segment.ambiguous += 1
            return bool(comp[cycle])
        return level > 0

    expected = expected_sequence(cycles, track_on, decide)
    segment.moves = expected.moves

    held = [cycle for cycle in range(min(SEARCH_FIRST, cycles)) if codes[cycle] != NOMINAL]
    if held:
        failures.append(f"code {codes[held[0]]} in cycle {held[0]} of the hold, expected {NOMINAL}")

    for name, label in LEVELS:
        for cycle in index:
            wanted = expected.levels[name][cycle]
            if seen[name][cycle] != wanted:
                failures.append(f"{label} {'high' if seen[name][cycle] else 'low'} in {cycle_name(cycle)}, "
                                f"expected {'high' if wanted else 'low'}")
                break

    for cycle in index[SEARCH_FIRST:]:
        if codes[cycle] != expected.code[cycle]:
            failures.append(f"code {codes[cycle]} in {cycle_name(cycle)}, expected {expected.code[cycle]}")
            break
    for cycle in index:
        if fines[cycle] != expected.fine[cycle]:
            found = "no thermometer code" if fines[cycle] < 0 else f"fine code {fines[cycle]}"
            failures.append(f"{found} in {cycle_name(cycle)}, expected {expected.fine[cycle]}")
            break
    if wrong:
        cycle, level = wrong[0]
        failures.append(f"COMP {'low' if level > 0 else 'high'} after LATCH in {cycle_name(cycle)}, "
                        f"expected {'high' if level > 0 else 'low'} ({level * 1e6:+.1f} uV)")

    end = first + cycles * period

    def within(found):
        return found[(found > first - 0.5 * period) & (found < end)]

    search_end = first + READY_CYCLE * period
    az_falls = within(edges(time, trace["az"], threshold, rising=False))
    latch_rises = within(edges(time, trace["latch"], threshold))
    az_rises = within(edges(time, trace["az"], threshold))
    searched = latch_rises[latch_rises < search_end]
    if cycles > READY_CYCLE:
        pulses = (np.count_nonzero(az_rises < search_end), searched.size)
        if pulses != (STEPS + FINE_STEPS,) * 2:
            failures.append(f"{pulses[0]} AZ and {pulses[1]} LATCH pulses in the search, "
                            f"expected {STEPS + FINE_STEPS} each")
    # the latest AZ fall within a step of each LATCH rise, which may also come after it
    for number, rise in enumerate(latch_rises):
        near = az_falls[(az_falls > rise - STEP_CYCLES * period) & (az_falls < rise + period)]
        gap = rise - near[-1] if near.size else math.inf
        if gap < GAP_CYCLES * period - EDGE_TOLERANCE:
            step = f"step {number + 1}" if number < STEPS else f"LATCH {number + 1}"
            failures.append(f"AZ falls {gap * 1e9:.1f} ns before LATCH rises in {step}, "
                            f"expected {GAP_CYCLES} cycles at least")
            break

    trials = trial_codes(offset, lsb, resolution)
    if trials is not None and searched.size >= STEPS:
        tried = code_at(trace, searched[:STEPS], threshold)
        for step, (code, trial) in enumerate(zip(tried, trials)):
            if code != trial:
                failures.append(f"code {code} at LATCH of step {step + 1}, expected {trial}")
                break

    if cycles <= LAST_CYCLE:
        if not interrupted:
            raise ValueError(f"waveform ends at {time[-1] * 1e6:.3f} us, before cycle {LAST_CYCLE}")
        return failures, segment

    readies = within(edges(time, trace["ready"], threshold))
    if readies.size != 1:
        failures.append(f"READY rises {readies.size} times, expected once")
    elif abs(readies[0] - first - READY_CYCLE * period) > EDGE_TOLERANCE:
        failures.append(f"READY rises {(readies[0] - first) / period:.2f} cycles after the first edge "
                        f"after release, expected {READY_CYCLE}")

    segment.code = int(codes[-1])
    allowed = allowed_codes(offset, lsb, resolution)
    if segment.code not in allowed:
        failures.append(f"final code {segment.code}, expected {' or '.join(map(str, allowed))}")

    def difference(cycle):
        at = samples[cycle]
        return float(np.interp(at, time, trace["vrefp"]) - np.interp(at, time, trace["vref_in"]))

    # with TRIM_HALF on and the first fine trial at the centre
    segment.residual = difference(HALF_FIRST + FINE_LATCH_CYCLE)
    reach = within_reach(offset, lsb)
    if reach and abs(segment.residual) > lsb / 2 + resolution:
        failures.append(f"residual {segment.residual * 1e3:+.4f} mV, expected within "
                        f"{(lsb / 2 + resolution) * 1e3:.4f} mV")

    fine_trial = fine_trials(level_error(offset, lsb, segment.code, 1), fine_lsb, resolution)
    fine_latches = searched[STEPS:]
    if fine_trial is not None and fine_latches.size == FINE_STEPS:
        tried = fine_at(trace, fine_latches + 0.5 * period, threshold)
        for step, (fine, trial) in enumerate(zip(tried, fine_trial)):
            if fine != trial:
                failures.append(f"fine code {fine} at LATCH of fine step {step + 1}, expected {trial}")
                break

    segment.fine = int(fines[READY_CYCLE])
    allowed = allowed_fine(level_error(offset, lsb, segment.code, 1), fine_lsb, resolution)
    if segment.fine not in allowed:
        failures.append(f"fine code {segment.fine} at READY, expected {' or '.join(map(str, allowed))}")

    segment.ready_residual = difference(LAST_CYCLE)
    if reach and not -fine_lsb - resolution <= segment.ready_residual <= resolution:
        failures.append(f"residual at READY {segment.ready_residual * 1e6:+.1f} uV, expected from "
                        f"{-(fine_lsb + resolution) * 1e6:.1f} to {resolution * 1e6:+.1f} uV")
    return failures, segment


def check_calibration(trace, pretrim, lsb, resolution, period, threshold, fine_lsb=None):
    """Failures of every calibration in a trace, and what each found.

    trace holds "time" and every name of SIGNALS. A calibration runs from each
    release of RST_N to its next assertion, at which every output must return to
    its reset value. Each failed check gives one line.
    """
    missing = [name for name in ("time", *SIGNALS) if name not in trace]
    if missing:
        raise ValueError(f"no trace of {', '.join(missing)}")
    if fine_lsb is None:
        fine_lsb = lsb / 16
    time = trace["time"]
    failures = []

    releases = edges(time, trace["rst_n"], threshold)
    resets = edges(time, trace["rst_n"], threshold, rising=False)
    if releases.size == 0:
        raise ValueError("RST_N rises 0 times, expected once at least")
    clock = edges(time, trace["clk"], threshold)

    segments = []
    for number, release in enumerate(releases):
        following = clock[clock > release]
        if following.size == 0:
            raise ValueError("no CLK edge after the release of RST_N")
        first = following[0]
        later = resets[resets > release]
        stop = later[0] if later.size else time[-1]
        # whole cycles before the next assertion or the end of the trace
        cycles = int(math.floor((stop - first) / period - 0.5)) + 1 if stop > first + 0.5 * period else 0
        found, segment = check_segment(trace, first, cycles, later.size > 0, pretrim, lsb, fine_lsb,
                                       resolution, period, threshold)
        label = f"calibration {number + 1}: " if releases.size > 1 else ""
        failures += [label + failure for failure in found]
        segments.append(segment)

        if later.size:
            at = np.array([later[0] + 0.5 * period])
            held = {name: bool(np.interp(at, time, trace[name])[0] > threshold) for name, _ in LEVELS}
            code, fine = int(code_at(trace, at, threshold)[0]), int(fine_at(trace, at, threshold)[0])
            if code != NOMINAL or fine != FINE_CENTRE or any(held.values()):
                high = ", ".join(name for name, value in held.items() if value) or "no level high"
                failures.append(f"after RST_N falls in cycle {cycles} of calibration {number + 1}: "
                                f"code {code}, fine code {fine}, {high}")
    return Result(failures, segments)


@dataclass
class Window:
    """Fine codes that a tracking case allows, and must show, over cycles first to last of a calibration."""
    first: int
    last: int
    allowed: tuple
    shown: tuple = ()
    calibration: int = 0
    label: str = ""


def check_windows(result, windows):
    """Failures of a tracking case's windows of fine codes."""
    failures = []
    for window in windows:
        segment = result.segments[window.calibration]
        last = min(window.last, segment.cycles - 1)
        if last < window.first:
            failures.append(f"{window.label}: the run ends before cycle {window.first}")
            continue
        found = segment.fine_codes[window.first:last + 1]
        outside = sorted(set(found.tolist()) - set(window.allowed))
        missing = sorted(set(window.shown) - set(found.tolist()))
        if outside or missing:
            failures.append(f"{window.label}: fine codes {', '.join(map(str, sorted(set(found.tolist()))))} "
                            f"in cycles {window.first} to {last}, expected "
                            f"{' or '.join(map(str, window.allowed))}"
                            + (f" with {' and '.join(map(str, window.shown))} shown" if window.shown else ""))
    return failures
