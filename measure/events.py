"""Digital node values from the VCD files that ngspice's eprvcd writes."""

import re
from pathlib import Path

import numpy as np

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
VARIABLE = re.compile(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end")
TIMESCALE = re.compile(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end")


class EventError(ValueError):
    """A VCD file that is missing, malformed or lacks a node."""


def read_vcd(path):
    """Events of every one-bit node, as {name: (times, values)} with values 0, 1 or -1 for x and z."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise EventError(f"{path}: {error}") from None

    header, marker, body = text.partition("$enddefinitions $end")
    if not marker:
        raise EventError(f"{path}: no $enddefinitions")
    scale = TIMESCALE.search(header)
    if not scale:
        raise EventError(f"{path}: no $timescale")
    unit = int(scale[1]) * UNITS[scale[2]]
    names = dict(VARIABLE.findall(header))
    if not names:
        raise EventError(f"{path}: no one-bit variables")

    events = {name: ([], []) for name in names.values()}
    time = None
    for token in body.split():
        if token.startswith("#"):
            try:
                step = int(token[1:])
            except ValueError:
                raise EventError(f"{path}: bad time {token!r}") from None
            if time is not None and step * unit < time:
                raise EventError(f"{path}: time goes back at {token}")
            time = step * unit
        elif token in ("$dumpvars", "$end"):
            continue
        elif token[0] in "01xXzZ" and token[1:] in names:
            times, values = events[names[token[1:]]]
            times.append(0.0 if time is None else time)
            values.append(int(token[0]) if token[0] in "01" else -1)
        else:
            raise EventError(f"{path}: unreadable token {token!r}")

    return {name: (np.array(times), np.array(values, dtype=int))
            for name, (times, values) in events.items()}


def levels_at(events, name, times):
    """Value of a node at each of the given times, which must find it at 0 or 1."""
    if name not in events:
        raise EventError(f"no node {name}")
    event_times, values = events[name]
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(event_times, times, side="right") - 1
    if np.any(index < 0):
        raise EventError(f"{name} has no value before {times[index < 0][0]:.4g} s")
    levels = values[index]
    if np.any(levels < 0):
        raise EventError(f"{name} is unknown at {times[levels < 0][0]:.4g} s")
    return levels


def decisions(events, names, times):
    """Matrix of node values, one row a time and one column a name."""
    if len(names) != len(times):
        raise EventError(f"{len(names)} nodes for {len(times)} time lists")
    return np.column_stack([levels_at(events, name, when) for name, when in zip(names, times)])
