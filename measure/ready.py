"""READY time and the DC accuracy of VREFP against VREF_IN."""

import numpy as np

from measure.settling import time_mean, value_at


def ready_time(time, ready, threshold, after):
    """Time of the first rising crossing of READY through the threshold after a given time."""
    below = ready < threshold
    rising = np.flatnonzero(below[:-1] & ~below[1:]) + 1
    rising = rising[time[rising] >= after]
    if rising.size == 0:
        raise ValueError(f"READY never rises through {threshold:g} V after {after:g} s")
    index = rising[0]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = ready[index - 1], ready[index]
    crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    return float(max(crossing, after))


def ready_error(time, vrefp, at, final):
    """Absolute error of VREFP at READY against its final value."""
    return float(abs(value_at(time, vrefp, at) - final))


def dc_error(time, vrefp, time_in, vref_in, start, stop):
    """VREFP minus VREF_IN averaged over an idle window, signed."""
    return time_mean(time, vrefp, start, stop) - time_mean(time_in, vref_in, start, stop)


def error_before_trim(time, vrefp, time_in, vref_in, at):
    """VREFP minus VREF_IN at one time before the trim search, signed."""
    return float(value_at(time, vrefp, at) - value_at(time_in, vref_in, at))
