"""Excursion of a quiet node around the edges of a clock, such as VREF_IN at the AZ edges."""

import numpy as np

from measure.settling import _check_span, time_mean

# level taken from 100 ns to 10 ns before each edge, excursion searched for 150 ns
# after it, which ends before LATCH (200 ns after AZ falls)
LEVEL_WINDOW = (100e-9, 10e-9)
SPAN = 150e-9


def crossings(time, signal, threshold):
    """Times at which a signal crosses the threshold in either direction, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= threshold
    index = np.flatnonzero(above[:-1] != above[1:]) + 1
    if index.size == 0:
        raise ValueError(f"signal never crosses {threshold:g}")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = signal[index - 1], signal[index]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def edge_excursions(time, value, edges, level_window=LEVEL_WINDOW, span=SPAN):
    """Largest absolute excursion from the local level over all edges, and the signed one of each edge."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("no edges")

    excursions = []
    for edge in edges:
        level = time_mean(time, value, edge - level_window[0], edge - level_window[1])
        start, stop = edge - level_window[1], edge + span
        _check_span(time, start, stop)
        inside = (time > start) & (time < stop)
        samples = np.concatenate((np.interp([start, stop], time, value), value[inside])) - level
        excursions.append(samples[np.argmax(np.abs(samples))])

    excursions = np.array(excursions)
    return float(np.max(np.abs(excursions))), excursions
