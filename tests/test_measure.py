import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import patterns
from measure import (
    FILES,
    WaveformError,
    bit_window_deviation,
    conversion_charges,
    dc_error,
    error_before_trim,
    largest,
    load_shift,
    msb_error,
    msb_error_pct,
    pattern_agreement,
    quiet_level,
    read_trace,
    read_wrdata,
    ready_error,
    ready_time,
    sample_charges,
    signed_deviation,
)

PERIOD = 100e-9 / 13


def write(path, time, *columns, header=None):
    lines = [header] if header else []
    for row in zip(time, *columns):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# reading wrdata files

def test_read_pairs_and_header(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write(tmp_path / "a.txt", time, time * 2)
    write(tmp_path / "b.txt", time, time * 2, header="time v(vrefp)")
    for name in ("a.txt", "b.txt"):
        t, v = read_trace(tmp_path / name)
        assert np.allclose(t, time)
        assert np.allclose(v, time * 2)


def test_read_two_vector_layouts(tmp_path):
    time = np.linspace(0, 1e-9, 4)
    write(tmp_path / "pairs.txt", time, time + 1, time, time + 2)
    write(tmp_path / "single.txt", time, time + 1, time + 2)
    for name in ("pairs.txt", "single.txt"):
        _, values = read_wrdata(tmp_path / name)
        assert values.shape == (4, 2)
        assert np.allclose(values[:, 1], time + 2)
    with pytest.raises(WaveformError):
        read_trace(tmp_path / "pairs.txt")


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "time v(vrefp)\n",
    "0 1\n1e-9 x\n2e-9 1\n",
    "0 1\n1e-9 1 5\n2e-9 1\n",
    "0 1\n1e-9\n",
    "0 1\n2e-9 1\n1e-9 1\n",
    "0 1\n1e-9 nan\n",
])
def test_read_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path)


# quiet level, deviation and load shift

def test_quiet_level_time_weighted():
    # dense samples on the low half must not pull a ramp's mean down
    time = np.concatenate((np.linspace(0, 0.5, 1001), [0.75, 1.0]))
    value = 1.0 + 2e-3 * time
    assert quiet_level(time, value, 0.0, 1.0) == pytest.approx(1.001, abs=1e-7)
    assert quiet_level(time, value, 0.5, 1.0) == pytest.approx(1.0015, abs=1e-7)
    with pytest.raises(ValueError):
        quiet_level(time, value, 0.5, 1.5)


def burst(shift, dip, count=12, start=2e-6):
    """VREFP with a standing shift over the burst and narrow dips at every window end."""
    ends = patterns.window_ends(start, count)
    stop = start + count * patterns.CONVERSION_PERIOD
    time = [0.0, start - 1e-9, start]
    value = [1.0, 1.0, 1.0 + shift]
    for end in ends.ravel():
        time += [end - 50e-12, end, end + 50e-12]
        value += [1.0 + shift, 1.0 + shift + dip, 1.0 + shift]
    time += [stop + 100e-12, stop + 1e-9, stop + 100e-9]
    value += [1.0 + shift, 1.0, 1.0]
    return np.array(time), np.array(value), ends, start, stop


@pytest.mark.parametrize("sign", [-1, 1])
def test_standing_shift_with_dips(sign):
    time, value, ends, start, stop = burst(sign * 1e-3, sign * 0.2e-3)
    quiet = quiet_level(time, value, start - 500e-9, start - 1e-9)
    worst, deviations = bit_window_deviation(time, value, ends, quiet)
    assert worst == pytest.approx(1.2e-3, abs=1e-6)
    assert deviations.shape == ends.shape
    last = patterns.conversion_starts(start, 12)[-5]
    assert load_shift(time, value, last, stop, quiet) == pytest.approx(sign * 1e-3, abs=1e-5)


def levels_at_edges(levels):
    """A value that holds levels[j] for half a bit period either side of the edge j * PERIOD."""
    time, value = [], []
    for j, level in enumerate(levels):
        time += [(j - 0.5) * PERIOD + 1e-12, (j + 0.5) * PERIOD - 1e-12]
        value += [level, level]
    return np.array(time[1:]), np.array(value[1:])


def test_deviation_reads_window_ends_exactly():
    # window k of a conversion ends at 3 + k bit periods
    levels = 1.0 - 1e-4 * np.arange(15)
    time, value = levels_at_edges(levels)
    ends = patterns.window_ends(0.0, 1)
    worst, deviations = bit_window_deviation(time, value, ends, 1.0)
    assert np.allclose(deviations[0], -1e-4 * np.arange(4, 14), atol=1e-12)
    assert worst == pytest.approx(13e-4, abs=1e-12)


@pytest.mark.parametrize("pair", [(-0.5e-3, -0.3e-3), (-0.3e-3, -0.5e-3), (0.4e-3, -0.6e-3), (-0.6e-3, 0.4e-3)])
def test_deviation_picks_largest_magnitude(pair):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([1.0, 1.0 + pair[0], 1.0 + pair[1], 1.0])
    worst, _ = bit_window_deviation(time, value, [1.0, 2.0], 1.0)
    assert worst == pytest.approx(max(abs(pair[0]), abs(pair[1])), abs=1e-12)


def test_droop_is_positive():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([1.0, 0.997, 1.0])
    assert bit_window_deviation(time, value, [1.0], 1.0)[0] == pytest.approx(3e-3, abs=1e-12)


# MSB error

def test_msb_error_second_window():
    # window 1 ends at 4 periods, the MSB window at 5 periods
    time = np.array([0.0, 4 * PERIOD, 5 * PERIOD, 6 * PERIOD])
    value = np.array([1.0, 1.0 - 0.1e-3, 1.0 - 0.4e-3, 1.0 - 0.2e-3])
    msb_end = patterns.window_ends(0.0, 1)[0, 1]
    assert msb_error(time, value, msb_end, 1.0) == pytest.approx(0.4e-3, abs=1e-9)


@pytest.mark.parametrize("model, transistor, expected", [
    (0.5e-3, 0.4e-3, 25.0), (0.3e-3, 0.4e-3, 25.0), (-0.5e-3, 0.4e-3, 25.0), (0.4e-3, 0.8e-3, 50.0)])
def test_msb_error_pct(model, transistor, expected):
    assert msb_error_pct(model, transistor) == pytest.approx(expected)


def test_msb_error_pct_zero_reference():
    with pytest.raises(ValueError):
        msb_error_pct(0.1e-3, 0.0)


# model against transistors over a pattern

@pytest.mark.parametrize("values, expected", [((-0.3e-3, 0.2e-3), -0.3e-3), ((0.3e-3, -0.2e-3), 0.3e-3),
                                              ([[0.1e-3], [-0.4e-3]], -0.4e-3)])
def test_signed_deviation_keeps_sign(values, expected):
    assert signed_deviation(values) == expected


@pytest.mark.parametrize("model, expected", [(-0.3e-3, 20.0), (-0.2e-3, 20.0), (-0.25e-3, 0.0)])
def test_pattern_agreement_known(model, expected):
    transistor = np.array([[-0.1e-3, -0.25e-3], [0.05e-3, -0.2e-3]])
    windows = transistor.copy()
    windows[0, 1] = model
    windows[1, 0] = 0.1e-3
    result = pattern_agreement(windows, transistor)
    assert result.transistor == pytest.approx(-0.25e-3, abs=1e-15)
    assert result.model == pytest.approx(model, abs=1e-15)
    assert result.error_pct == pytest.approx(expected)
    # the window at 0.1 mV against 0.05 mV is the largest per-window difference unless the worst is
    assert result.window_pct == pytest.approx(max(expected, 20.0))


def test_pattern_agreement_both_orders():
    model, transistor = np.array([-0.3e-3, 0.1e-3]), np.array([-0.25e-3, 0.1e-3])
    assert pattern_agreement(model, transistor).error_pct == pytest.approx(20.0)
    swapped = pattern_agreement(transistor, model)
    assert (swapped.model, swapped.transistor) == (-0.25e-3, -0.3e-3)
    assert swapped.error_pct == pytest.approx(100 * 0.05 / 0.3)


@pytest.mark.parametrize("sign", [-1, 1])
def test_pattern_agreement_opposite_sign_above_100(sign):
    transistor = sign * np.array([-0.25e-3, -0.1e-3])
    result = pattern_agreement(-transistor, transistor)
    assert result.model == -result.transistor
    assert result.error_pct == pytest.approx(200.0)
    # a model that only misses the sign of a smaller window is judged by the largest one
    model = transistor.copy()
    model[1] = -model[1]
    assert pattern_agreement(model, transistor).error_pct == pytest.approx(0.0)
    assert pattern_agreement(model, transistor).window_pct == pytest.approx(80.0)


@pytest.mark.parametrize("model, transistor", [
    ([-0.3e-3, 0.1e-3], [-0.25e-3]),
    ([], []),
    ([-0.3e-3, np.nan], [-0.25e-3, 0.1e-3]),
    ([-0.3e-3, 0.1e-3], [np.inf, 0.1e-3]),
    ([-0.3e-3, 0.1e-3], [0.0, 0.0]),
])
def test_pattern_agreement_garbled(model, transistor):
    with pytest.raises(ValueError):
        pattern_agreement(model, transistor)


def follower_response(gm, cdecap=2e-9, start=0.3e-6, count=12, step=0.05e-9):
    """VREFP of a follower of gm and a decap, from one pulse of CDAC current after each group's switch.

    gm = 0 leaves the decap alone. The current is exact, piecewise constant on the time step.
    """
    stop = start + count * patterns.CONVERSION_PERIOD + 10e-9
    time = np.arange(0.0, stop + step / 2, step)
    current = np.zeros_like(time)
    for begin in patterns.conversion_starts(start, count):
        for group, charge in zip(range(1, 10), 0.3e-12 / 2.0 ** np.arange(9)):
            switch = begin + (patterns.SAMPLE_PERIODS + group) * patterns.BIT_PERIOD
            current[(time >= switch) & (time < switch + 1e-9)] = charge / 1e-9
    vrefp = np.full_like(time, 1.0)
    decay = np.exp(-gm * step / cdecap)
    drop = step / cdecap if gm == 0 else (1 - decay) / gm
    for n in range(time.size - 1):
        vrefp[n + 1] = 1.0 + (vrefp[n] - 1.0) * decay - current[n] * drop
    quiet = quiet_level(time, vrefp, start - 200e-9, start)
    return bit_window_deviation(time, vrefp, patterns.window_ends(start, count), quiet)[1]


def test_pattern_agreement_needs_the_follower():
    transistor = follower_response(38e-3)
    assert pattern_agreement(transistor, transistor).error_pct == 0.0
    assert pattern_agreement(follower_response(40e-3), transistor).error_pct < 25
    # halved gm, and no follower: only the decap holds the node against the pattern
    assert pattern_agreement(follower_response(19e-3), transistor).error_pct > 25
    decap_alone = pattern_agreement(follower_response(0.0), transistor)
    assert decap_alone.model < decap_alone.transistor < 0
    assert decap_alone.error_pct > 100


# charge

def pulses(charges, width=1e-9, offset=40e-9):
    """One rectangular current pulse of the given charge in each 100 ns conversion."""
    time, current = [0.0], [0.0]
    for index, charge in enumerate(charges):
        begin = index * 100e-9 + offset
        time += [begin, begin + 1e-12, begin + width, begin + width + 1e-12]
        current += [0.0, charge / width, charge / width, 0.0]
    time.append(len(charges) * 100e-9)
    current.append(0.0)
    return np.array(time), np.array(current)


@pytest.mark.parametrize("charges", [(0.63e-12, 0.4e-12), (0.4e-12, 0.63e-12)])
def test_conversion_charges(charges):
    time, current = pulses(charges)
    measured = conversion_charges(time, current, [0.0, 100e-9], 100e-9)
    assert np.allclose(measured, charges, rtol=2e-3)
    assert largest(measured) == pytest.approx(0.63e-12, rel=2e-3)


def test_sample_charges_window():
    # a pulse inside the first three periods counts, one at 40 ns does not
    early_time, early_current = pulses([0.02e-12, 0.02e-12], offset=10e-9)
    late_time, late_current = pulses([0.5e-12, 0.5e-12], offset=40e-9)
    starts = [0.0, 100e-9]
    assert np.allclose(sample_charges(early_time, early_current, starts, 3 * PERIOD), 0.02e-12, rtol=2e-3)
    assert np.allclose(sample_charges(late_time, late_current, starts, 3 * PERIOD), 0.0, atol=1e-18)


@pytest.mark.parametrize("values, expected", [((0.2, -0.5), -0.5), ((-0.5, 0.2), -0.5), ((0.6, -0.5), 0.6)])
def test_largest(values, expected):
    assert largest(values) == expected


# READY and DC accuracy

def test_ready_time():
    time = np.array([0.0, 1e-6, 1.01e-6, 2e-6, 16e-6, 16.1e-6, 20e-6])
    ready = np.array([0.0, 0.0, 1.2, 0.0, 0.0, 1.2, 1.2])
    assert ready_time(time, ready, 0.6, 0.0) == pytest.approx(1.005e-6)
    assert ready_time(time, ready, 0.6, 1.5e-6) == pytest.approx(16.05e-6)
    with pytest.raises(ValueError):
        ready_time(time, ready, 0.6, 17e-6)


def test_ready_time_ignores_falling_edge():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    ready = np.array([1.2, 1.2, 0.0, 0.0, 1.2])
    assert ready_time(time, ready, 0.6, 0.0) == pytest.approx(3.5e-6)


def test_ready_error_absolute():
    time = np.array([0.0, 10e-6, 20e-6])
    vrefp = np.array([0.99, 0.9993, 1.0])
    assert ready_error(time, vrefp, 10e-6, 1.0) == pytest.approx(0.7e-3, abs=1e-9)
    assert ready_error(time, 2.0 - vrefp, 10e-6, 1.0) == pytest.approx(0.7e-3, abs=1e-9)


@pytest.mark.parametrize("offset", [0.8e-3, -0.8e-3])
def test_dc_error_signed(offset):
    time = np.linspace(0.0, 20e-6, 201)
    vref_in = np.full_like(time, 1.0)
    vrefp = vref_in + offset * (time > 10e-6) + 5e-3 * (time < 5e-6)
    time_in = np.linspace(0.0, 20e-6, 57)
    assert dc_error(time, vrefp, time_in, np.full_like(time_in, 1.0), 15e-6, 18e-6) == pytest.approx(offset, abs=1e-9)
    assert error_before_trim(time, vrefp, time_in, np.full_like(time_in, 1.0), 3e-6) == pytest.approx(5e-3, abs=1e-9)
    assert error_before_trim(time, 2.0 - vrefp, time_in, np.full_like(time_in, 1.0), 3e-6) == pytest.approx(-5e-3, abs=1e-9)


# conversion patterns

@pytest.mark.parametrize("code", [510, 511, 512, 513])
def test_worst_codes_draw_298_units(code):
    assert patterns.unit_charges(code) == pytest.approx(298.17, abs=0.01)


@pytest.mark.parametrize("name", ["kick", "system"])
def test_committed_patterns_are_current(name):
    path = ROOT / "tests" / "cases" / f"{name}_pattern.inc"
    command = path.read_text().splitlines()[0].removeprefix("* made by: ")
    assert command == f"python3 benches/patterns.py {name} --output tests/cases/{name}_pattern.inc"
    assert path.read_text() == patterns.render(patterns.PATTERNS[name], command)


# post scripts

def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_kick_post_figures(tmp_path):
    time, value, _, _, _ = burst(-1e-3, -0.2e-3, start=patterns.KICK_START)
    write(tmp_path / FILES["vrefp"], time, value)
    charge_time, current = pulses([0.3e-12] * 4 + [0.65e-12] + [0.3e-12] * 7, offset=50e-9)
    write(tmp_path / FILES["icdac"], charge_time + patterns.KICK_START - 1e-6, current)
    result = run_post("kick_post.py", tmp_path)
    assert result.returncode != 0
    write(tmp_path / FILES["icdac"], np.concatenate(([0.0], charge_time + patterns.KICK_START, [patterns.KICK_START + 1.3e-6])),
          np.concatenate(([0.0], current, [0.0])))
    result = run_post("kick_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["deviation_mv"]) == pytest.approx(1.2, abs=1e-3)
    assert float(figures["load_shift_mv"]) == pytest.approx(-1.0, abs=1e-2)
    assert float(figures["charge_pc"]) == pytest.approx(0.65, rel=2e-3)
    assert float(figures["sample_charge_pc"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("script", ["kick_post.py", "system_post.py"])
def test_post_missing_or_garbled(tmp_path, script):
    result = run_post(script, tmp_path)
    assert result.returncode != 0 and "vrefp.txt" in result.stderr
    for name in FILES.values():
        (tmp_path / name).write_text("0 1\n1e-9 garbage\n")
    result = run_post(script, tmp_path)
    assert result.returncode != 0 and "not numeric" in result.stderr
