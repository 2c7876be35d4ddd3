"""Quiet level, bit-window deviation, load shift and MSB settling error of VREFP, and model agreement."""

from typing import NamedTuple

import numpy as np


def _check_span(time, start, stop):
    if stop <= start:
        raise ValueError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} outside the waveform ({time[0]:g} to {time[-1]:g})")


def value_at(time, values, at):
    """Values interpolated at the given times, which must lie inside the waveform."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise ValueError(f"time outside the waveform ({time[0]:g} to {time[-1]:g})")
    return np.interp(at, time, values)


def time_mean(time, values, start, stop):
    """Time average over a window, with the window edges interpolated."""
    _check_span(time, start, stop)
    inside = (time > start) & (time < stop)
    edges = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(edges, time, values)
    return np.trapezoid(samples, edges) / (stop - start)


def quiet_level(time, vrefp, start, stop):
    """Mean of VREFP in an idle window before the first conversion."""
    return time_mean(time, vrefp, start, stop)


def bit_window_deviation(time, vrefp, window_ends, quiet):
    """Largest absolute deviation from the quiet level at the window ends, and every deviation.

    window_ends may have any shape (one row a conversion); the deviations keep it.
    """
    ends = np.asarray(window_ends, dtype=float)
    if ends.size == 0:
        raise ValueError("no window ends")
    deviations = value_at(time, vrefp, ends) - quiet
    return float(np.max(np.abs(deviations))), deviations


def load_shift(time, vrefp, start, stop, quiet):
    """Mean of VREFP over a window of conversions less the quiet level, signed."""
    return time_mean(time, vrefp, start, stop) - quiet


def msb_error(time, vrefp, msb_end, quiet):
    """Absolute settling error at the end of the MSB window."""
    return float(abs(value_at(time, vrefp, msb_end) - quiet))


def msb_error_pct(model_error, transistor_error):
    """Absolute difference of two MSB errors, in percent of the transistor error."""
    if transistor_error == 0:
        raise ValueError("transistor MSB error is zero")
    return abs(abs(model_error) - abs(transistor_error)) / abs(transistor_error) * 100


def signed_deviation(deviations):
    """The deviation of largest magnitude, with its sign."""
    deviations = np.asarray(deviations, dtype=float).ravel()
    if deviations.size == 0:
        raise ValueError("no deviations")
    if not np.all(np.isfinite(deviations)):
        raise ValueError("non-finite deviation")
    return float(deviations[np.argmax(np.abs(deviations))])


class PatternAgreement(NamedTuple):
    """Signed bit-window deviations of two runs of one pattern and how far apart they are."""

    model: float          # signed deviation of largest magnitude of the model, V
    transistor: float     # the same of the transistors, V
    error_pct: float      # |model - transistor| / |transistor| in percent
    window_pct: float     # largest difference at any one window end, in percent of |transistor|


def pattern_agreement(model_deviations, transistor_deviations):
    """Model against transistors over a pattern, from the deviations at every window end of each run.

    Each run's figure is its signed deviation (the one of largest magnitude, sign kept), so a
    model whose worst window droops where the transistors' rises, or lands at the same size
    with the opposite sign, reads above 100%. Both arrays hold the same windows, in the same
    shape, each less its own run's quiet level.
    """
    model = np.asarray(model_deviations, dtype=float)
    transistor = np.asarray(transistor_deviations, dtype=float)
    if model.shape != transistor.shape:
        raise ValueError(f"model deviations of shape {model.shape} against transistor deviations of {transistor.shape}")
    model_worst = signed_deviation(model)
    transistor_worst = signed_deviation(transistor)
    if transistor_worst == 0:
        raise ValueError("transistor deviation is zero")
    scale = 100 / abs(transistor_worst)
    return PatternAgreement(
        model_worst,
        transistor_worst,
        abs(model_worst - transistor_worst) * scale,
        float(np.max(np.abs(model - transistor))) * scale,
    )
