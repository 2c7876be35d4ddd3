"""Trial codes, settling at LATCH and the settled levels of the trim search testbenches."""

import re

import numpy as np

STEPS = 6
FINE_STEPS = 5
HALF = 64
FINE_CENTRE = 48
FINE_SEGMENT = 16

LEVEL = re.compile(r"^level\s+(\d+)\s+(\d+)\s+(\S+)\s*$")
VALUE = re.compile(r"^(v\(vrefp\)|v\(vref_in\))\s*=\s*(\S+)\s*$")
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM")


def rising_edges(time, values, threshold):
    """Times at which a signal rises through the threshold, interpolated between samples."""
    above = values >= threshold
    index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def pulse_count(time, values, threshold):
    """Number of pulses that rise through the threshold."""
    return len(rising_edges(time, values, threshold))


def codes_at(time, bits, at, threshold):
    """Codes read from the bit lines (least significant first) at the given times."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise ValueError(f"time outside the waveform ({time[0]:g} to {time[-1]:g})")
    codes = np.zeros(at.size, dtype=int)
    for weight, line in enumerate(bits):
        codes += (np.interp(at, time, line) > threshold).astype(int) << weight
    return codes


def fine_codes_at(time, segments, dividers, at, threshold):
    """Fine codes read from the thermometer lines at the given times: sixteen a segment line, one a divider line."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise ValueError(f"time outside the waveform ({time[0]:g} to {time[-1]:g})")
    codes = np.zeros(at.size, dtype=int)
    for line in segments:
        codes += FINE_SEGMENT * (np.interp(at, time, line) > threshold).astype(int)
    for line in dividers:
        codes += (np.interp(at, time, line) > threshold).astype(int)
    return codes


def trial_steps(time, vrefp, latch, bits, threshold, steps=STEPS):
    """LATCH times, trial codes and VREFP at each LATCH of one search."""
    latches = rising_edges(time, latch, threshold)
    if latches.size != steps:
        raise ValueError(f"{latches.size} LATCH pulses, expected {steps}")
    codes = codes_at(time, bits, latches, threshold)
    return latches, codes, np.interp(latches, time, vrefp)


def parse_levels(text):
    """Settled levels printed by the level deck, as {(code, fine): (plot, vrefp, vref_in)}.

    Each level is a line "level CODE FINE PLOT" followed by the lines that print v(vrefp) and
    v(vref_in). A repeated plot name means that an operating point failed and left the
    previous one in place, so it is an error.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    levels = {}
    plots = set()
    for index, line in enumerate(lines):
        if not line.startswith("level"):
            continue
        match = LEVEL.match(line)
        if match is None:
            raise ValueError(f"unparsed level line: {line!r}")
        code, plot = (int(match[1]), int(match[2])), match[3]
        values = {}
        for following in lines[index + 1:index + 3]:
            found = VALUE.match(following)
            if found is None:
                break
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                raise ValueError(f"unparsed value at code {code}: {following!r}") from None
        if set(values) != {"v(vrefp)", "v(vref_in)"}:
            raise ValueError(f"no v(vrefp) and v(vref_in) after the level line of code {code}")
        if not all(np.isfinite(value) for value in values.values()):
            raise ValueError(f"non-finite level at code {code}")
        if plot in plots:
            raise ValueError(f"operating point at code {code} left plot {plot} unchanged")
        if code in levels:
            raise ValueError(f"code {code} has two levels")
        plots.add(plot)
        levels[code] = (plot, values["v(vrefp)"], values["v(vref_in)"])
    return levels


def initial_solution(text):
    """Node voltages of ngspice's listing of the initial transient solution, branches left out."""
    lines = text.splitlines()
    try:
        start = lines.index("Initial Transient Solution")
    except ValueError:
        raise ValueError("no initial transient solution in the log") from None
    nodes = {}
    for line in lines[start + 1:]:
        parts = line.split()
        if not parts:
            if nodes:
                break
            continue
        if parts[0] == "Node" or set(parts[0]) == {"-"}:
            continue
        if len(parts) != 2:
            raise ValueError(f"unparsed line in the initial solution: {line.strip()!r}")
        try:
            value = float(parts[1])
        except ValueError:
            raise ValueError(f"unparsed line in the initial solution: {line.strip()!r}") from None
        if "#" not in parts[0]:
            nodes[parts[0]] = value
    if not nodes:
        raise ValueError("empty initial transient solution")
    return nodes


END_STATE = re.compile(r"^\.ic v\((\S+)\) = (\S+)$")


def end_state(text):
    """Node voltages of a file that ngspice's wrnodev wrote, the state at the end of a run."""
    nodes = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = END_STATE.match(line.strip())
        if not found:
            raise ValueError(f"unparsed line in the end state: {line.strip()!r}")
        try:
            nodes[found[1]] = float(found[2])
        except ValueError:
            raise ValueError(f"unparsed line in the end state: {line.strip()!r}") from None
    if not nodes:
        raise ValueError("empty end state")
    return nodes


def settle_at_latch(at_latch, settled):
    """Largest absolute difference between VREFP at LATCH and its settled level, and every difference."""
    at_latch = np.asarray(at_latch, dtype=float)
    settled = np.asarray(settled, dtype=float)
    if at_latch.size == 0 or at_latch.shape != settled.shape:
        raise ValueError(f"{at_latch.size} LATCH values against {settled.size} settled levels")
    differences = at_latch - settled
    return float(np.max(np.abs(differences))), differences


def analysis_temperatures(text):
    """Temperatures of every analysis that ngspice reports in a log, in C."""
    found = []
    for line in text.splitlines():
        match = TEMPERATURE.match(line.strip())
        if match:
            try:
                found.append(float(match[1]))
            except ValueError:
                raise ValueError(f"unparsed temperature line: {line.strip()!r}") from None
    if not found:
        raise ValueError("the log reports no analysis temperature")
    return found
