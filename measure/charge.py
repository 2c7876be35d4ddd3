"""Charge drawn by the bench CDAC, from its ammeter current."""

import numpy as np

from measure.settling import _check_span


def integrate(time, current, start, stop):
    """Trapezoidal integral over a window, with the window edges interpolated."""
    _check_span(time, start, stop)
    inside = (time > start) & (time < stop)
    edges = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(edges, time, current), edges))


def conversion_charges(time, current, starts, period):
    """Charge of each conversion, integrated from its start over one period."""
    return np.array([integrate(time, current, start, start + period) for start in starts])


def sample_charges(time, current, starts, duration):
    """Charge of each sampling phase (bottom-plate reset and tracking)."""
    return np.array([integrate(time, current, start, start + duration) for start in starts])


def largest(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values.flat[np.argmax(np.abs(values))])
