"""Figures of the tracking record: VREFP's mean a conversion, the fine code and the level terms of two cards."""

import numpy as np

from measure.charge import integrate
from measure.settling import _check_span

RECORD_HEADER = "conversion fine error_mv"


def conversion_means(time, values, starts, period):
    """Time average of values over each conversion from its start, by one cumulative trapezoid."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0:
        raise ValueError("no conversions")
    _check_span(time, starts.min(), starts.max() + period)
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))

    def integral(at):
        index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
        return area[index] + (at - time[index]) * (values[index] + np.interp(at, time, values)) / 2

    return (integral(starts + period) - integral(starts)) / period


def lumped_charges(time, current, starts, lumps, bit_period):
    """Charge of each conversion in its lumps, each lump a span of bit periods (first, last + 1, ...)."""
    return np.array([[integrate(time, current, start + lump[0] * bit_period, start + lump[1] * bit_period)
                      for lump in lumps] for start in starts])


def settling_count(errors, band):
    """Conversions before the error stays within ±band to the end of the record."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ValueError("no conversions")
    outside = np.flatnonzero(np.abs(errors) > band)
    return int(outside[-1] + 1) if outside.size else 0


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values.max() - values.min())


def level_terms(search, track, coarse, fine, nominal=32, centre=48):
    """VREFP at the search end's card less that at the tracking end's, for a code (coarse with half/2)."""
    return ((search["offset"] - track["offset"])
            + (search["lsb"] - track["lsb"]) * (coarse - nominal)
            + (search["fine_lsb"] - track["fine_lsb"]) * (fine - centre))


def write_record(path, fine, errors):
    """Fine code and mean error (V) of every conversion, as a text file in mV."""
    rows = "".join(f"{index} {code:.0f} {error * 1e3:.5f}\n"
                   for index, (code, error) in enumerate(zip(fine, errors)))
    path.write_text(f"# {RECORD_HEADER}\n{rows}")


def read_record(path):
    """Conversion index, fine code and mean error (mV) of a record written by write_record."""
    lines = path.read_text().splitlines()
    if not lines or lines[0] != f"# {RECORD_HEADER}":
        raise ValueError(f"{path}: not a tracking record")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != 3:
        raise ValueError(f"{path}: expected three columns")
    return data[:, 0].astype(int), data[:, 1], data[:, 2]
