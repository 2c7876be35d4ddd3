"""Checks of one calibration of mira_cal around the VREFP model, read from its waveforms."""

import math

import numpy as np

NOMINAL = 32
CODES = 64
STEPS = 6
STEP_CYCLES = 16

# cycles counted from the first rising CLK edge after RST_N is released (cycle 0)
SEARCH_FIRST = 34
AZ_CYCLES = (6, 9)
LATCH_CYCLE = 12
HALF_FIRST = SEARCH_FIRST + STEPS * STEP_CYCLES
READY_CYCLE = 146
GAP_CYCLES = 2
LAST_CYCLE = READY_CYCLE + 2

# edges pass two 50 ps bridges and the d_cosim delay
EDGE_TOLERANCE = 1e-9

SIGNALS = ("vrefp", "vref_in", "clk", "rst_n", "trim0", "trim1", "trim2", "trim3", "trim4",
           "trim5", "trim_half", "az", "latch", "ready")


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


def level_error(pretrim, lsb, code, half=0):
    """VREFP - VREF_IN of the model at a code."""
    return pretrim + lsb * (code - NOMINAL + 0.5 * half)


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


def code_at(trace, at, threshold):
    """Trim code read from the six bit lines at the given times."""
    time = trace["time"]
    at = np.atleast_1d(np.asarray(at, dtype=float))
    codes = np.zeros(at.size, dtype=int)
    for bit in range(6):
        codes += (np.interp(at, time, trace[f"trim{bit}"]) > threshold).astype(int) << bit
    return codes


def cycle_name(cycle):
    if SEARCH_FIRST <= cycle < HALF_FIRST:
        step, within = divmod(cycle - SEARCH_FIRST, STEP_CYCLES)
        return f"cycle {within} of step {step + 1}"
    return f"cycle {cycle}"


def expected_levels(cycle):
    """AZ, LATCH, TRIM_HALF and READY expected in a cycle."""
    az = latch = False
    if SEARCH_FIRST <= cycle < HALF_FIRST:
        within = (cycle - SEARCH_FIRST) % STEP_CYCLES
        az = AZ_CYCLES[0] <= within <= AZ_CYCLES[1]
        latch = within == LATCH_CYCLE
    return {"az": az, "latch": latch, "trim_half": cycle >= HALF_FIRST, "ready": cycle >= READY_CYCLE}


def check_calibration(trace, pretrim, lsb, resolution, period, threshold):
    """Failures of one calibration, its final code and its residual error.

    trace holds "time" and every name of SIGNALS. Each failed check gives one line.
    """
    missing = [name for name in ("time", *SIGNALS) if name not in trace]
    if missing:
        raise ValueError(f"no trace of {', '.join(missing)}")
    time = trace["time"]
    failures = []

    releases = edges(time, trace["rst_n"], threshold)
    if releases.size != 1:
        raise ValueError(f"RST_N rises {releases.size} times, expected once")
    clock = edges(time, trace["clk"], threshold)
    clock = clock[clock > releases[0]]
    if clock.size == 0:
        raise ValueError("no CLK edge after the release of RST_N")
    first = clock[0]
    if time[-1] < first + (LAST_CYCLE + 0.5) * period:
        raise ValueError(f"waveform ends at {time[-1] * 1e6:.3f} us, before cycle {LAST_CYCLE}")

    # one sample a cycle, halfway to the next edge
    cycles = np.arange(LAST_CYCLE + 1)
    samples = first + (cycles + 0.5) * period
    codes = code_at(trace, samples, threshold)
    seen = {name: np.interp(samples, time, trace[name]) > threshold
            for name in ("az", "latch", "trim_half", "ready")}

    held = [int(cycle) for cycle in cycles[:SEARCH_FIRST] if codes[cycle] != NOMINAL]
    if held:
        failures.append(f"code {codes[held[0]]} in cycle {held[0]} of the hold, expected {NOMINAL}")

    for name, label in (("az", "AZ"), ("latch", "LATCH"), ("trim_half", "TRIM_HALF"), ("ready", "READY")):
        for cycle in cycles:
            wanted = expected_levels(cycle)[name]
            if seen[name][cycle] != wanted:
                failures.append(f"{label} {'high' if seen[name][cycle] else 'low'} in {cycle_name(cycle)}, "
                                f"expected {'high' if wanted else 'low'}")
                break

    def after_release(found):
        return found[found > releases[0]]

    az_falls = after_release(edges(time, trace["az"], threshold, rising=False))
    latch_rises = after_release(edges(time, trace["latch"], threshold))
    az_rises = after_release(edges(time, trace["az"], threshold))
    if az_rises.size != STEPS or latch_rises.size != STEPS:
        failures.append(f"{az_rises.size} AZ and {latch_rises.size} LATCH pulses, expected {STEPS} each")
    # the latest AZ fall within a step of each LATCH rise, which may also come after it
    for step, rise in enumerate(latch_rises):
        near = az_falls[(az_falls > rise - STEP_CYCLES * period) & (az_falls < rise + period)]
        gap = rise - near[-1] if near.size else math.inf
        if gap < GAP_CYCLES * period - EDGE_TOLERANCE:
            failures.append(f"AZ falls {gap * 1e9:.1f} ns before LATCH rises in step {step + 1}, "
                            f"expected {GAP_CYCLES} cycles at least")
            break

    trials = trial_codes(pretrim, lsb, resolution)
    if trials is not None and latch_rises.size == STEPS:
        tried = code_at(trace, latch_rises, threshold)
        for step, (code, trial) in enumerate(zip(tried, trials)):
            if code != trial:
                failures.append(f"code {code} at LATCH of step {step + 1}, expected {trial}")
                break

    readies = after_release(edges(time, trace["ready"], threshold))
    if readies.size != 1:
        failures.append(f"READY rises {readies.size} times, expected once")
    elif abs(readies[0] - first - READY_CYCLE * period) > EDGE_TOLERANCE:
        failures.append(f"READY rises {(readies[0] - first) / period:.2f} cycles after the first edge "
                        f"after release, expected {READY_CYCLE}")

    final = int(codes[-1])
    allowed = allowed_codes(pretrim, lsb, resolution)
    if final not in allowed:
        failures.append(f"final code {final}, expected {' or '.join(map(str, allowed))}")

    residual = float(np.interp(samples[-1], time, trace["vrefp"]) - np.interp(samples[-1], time, trace["vref_in"]))
    if within_reach(pretrim, lsb) and abs(residual) > lsb / 2 + resolution:
        failures.append(f"residual {residual * 1e3:+.4f} mV, expected within "
                        f"{(lsb / 2 + resolution) * 1e3:.4f} mV")

    return failures, final, residual
