import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.logic import (
    FINE_DIV,
    FINE_SEG,
    Window,
    allowed_codes,
    allowed_fine,
    check_calibration,
    check_windows,
    edges,
    expected_sequence,
    fine_trials,
    implied_code,
    level_error,
    trial_codes,
    within_reach,
)
from measure.waveform import WaveformError, read_wrdata
from logic import FAILURE, LSB, BenchError, cases, sources
from runs import check_log

DVDD = 1.2
THRESHOLD = DVDD / 2
PERIOD = 100e-9
FINE_LSB = LSB / 16
RESOLUTION = 10e-6
RELEASE = 330e-9
# rising CLK edges at 50 ns + k * 100 ns, so the first after release is at 350 ns
FIRST = 350e-9


def calibration(pretrim, cycles=173, latch_cycle=12, ready_cycle=170, hold_code=32, final_shift=0,
                fine_latch_cycle=4, track=False, drift=0.0, full_count=4, direction=1, track_on=None):
    """Waveforms of an ideal mira_cal and model on a 1 ns grid, with every edge on a grid point.

    After READY, tracking runs while track is set, on a bench comparator with no resolution
    limit, and VREFP moves by drift from cycle 173.
    """
    time = np.arange(0, int(round((FIRST + (cycles - 0.2) * PERIOD) / 1e-9))) * 1e-9
    cycle = np.floor((time - FIRST) / PERIOD + 1e-9).astype(int)
    clock = ((time >= 50e-9) & (((time - 50e-9) / PERIOD + 1e-9) % 1.0 < 0.5)).astype(float)

    noise = np.where(np.arange(cycles) >= 173, drift, 0.0)

    def level(code, half, fine):
        return pretrim + LSB * (code - 32 + 0.5 * half) + FINE_LSB * (fine - 48)

    code = np.full(cycles, 32)
    fine = np.full(cycles, 48)
    az = np.zeros(cycles, dtype=bool)
    latch = np.zeros(cycles, dtype=bool)
    on = np.zeros(cycles, dtype=bool)
    comp = np.zeros(cycles, dtype=bool)
    code[:34] = hold_code
    on[2:170] = True

    decided = 0
    for step in range(6):
        trial = decided | (32 >> step)
        kept = trial if level(trial, 0, 48) < 0 else decided
        start = 34 + 16 * step
        for position in range(16):
            code[start + position] = trial if position < 15 else kept
            az[start + position] = 6 <= position <= 9
            latch[start + position] = position == latch_cycle
        comp[start + latch_cycle:] = level(trial, 0, 48) > 0
        decided = kept
    code[130:] = decided + final_shift

    offset = 0
    for step in range(5):
        trial = offset | (16 >> step)
        kept = trial if level(code[130], 1, 32 + trial) < 0 else offset
        start = 130 + 8 * step
        for position in range(8):
            fine[start + position] = 32 + (trial if position < 7 else kept)
            az[start + position] = position <= 1
            latch[start + position] = position == fine_latch_cycle
        comp[start + fine_latch_cycle:] = level(code[130], 1, 32 + trial) > 0
        offset = kept
    fine[170:] = 32 + offset

    if track_on is None:
        track_on = np.full(cycles, track)
    count, rhythm, active = 0, 0, False
    for now in range(170, cycles):
        rhythm = (rhythm + 1) % 16 if active and now > 170 else 0
        active = bool(track_on[now])
        on[now] = active
        fine[now] = fine[now - 1] if now > 170 else fine[now]
        if not active:
            count = 0
            continue
        az[now] = 6 <= rhythm <= 9
        latch[now] = rhythm == 12
        if rhythm == 12:
            comp[now:] = level(code[now], 1, fine[now]) + noise[now] > 0
        if rhythm == 15:
            count += -direction if comp[now] else direction
            if abs(count) == full_count:
                fine[now] = min(max(fine[now] + count // full_count, 0), 95)
                count = 0
    half = np.arange(cycles) >= 130
    ready = np.arange(cycles) >= ready_cycle
    limit = (np.arange(cycles) >= 170) & ((fine == 0) | (fine == 95))

    def spread(values, reset=0):
        out = np.full(time.size, reset, dtype=float)
        inside = cycle >= 0
        out[inside] = np.asarray(values, dtype=float)[cycle[inside]]
        return out

    fines = spread(fine, 48).astype(int)
    codes = spread(code, 32).astype(int)
    # TRACK changes in the middle of a cycle, two cycles before the sequence sees it
    half_later = np.floor((time - FIRST) / PERIOD + 0.5 + 1e-9).astype(int)
    track_level = np.where(half_later >= 0, np.append(track_on, [track_on[-1]] * 3)[np.clip(half_later, 0, None) + 2], 0.0)
    trace = {
        "time": time,
        "vrefp": 1.0 + level(codes, spread(half), fines) + spread(noise),
        "vref_in": np.full(time.size, 1.0),
        "clk": DVDD * clock,
        "rst_n": DVDD * (time >= RELEASE),
        "track": DVDD * track_level,
        "vnoise": spread(noise),
        "comp": DVDD * spread(comp),
        "trim_half": DVDD * spread(half),
        "az": DVDD * spread(az),
        "latch": DVDD * spread(latch),
        "ready": DVDD * spread(ready),
        "track_limit": DVDD * spread(limit),
        "comp_on": DVDD * spread(on),
    }
    for bit in range(6):
        trace[f"trim{bit}"] = DVDD * ((codes >> bit) & 1)
    for line, name in enumerate(FINE_SEG):
        trace[name] = DVDD * (line < fines // 16)
    for line, name in enumerate(FINE_DIV):
        trace[name] = DVDD * (line < fines % 16)
    return trace


def check(trace, pretrim):
    return check_calibration(trace, pretrim, LSB, RESOLUTION, PERIOD, THRESHOLD, FINE_LSB)


def test_codes_of_a_known_error():
    # 3.3 mV above at code 32 with a 1 mV step: 32, 30 and 29 are above VREF_IN, 16, 24 and 28 below
    assert implied_code(3.3e-3, 1e-3) == 28
    assert trial_codes(3.3e-3, 1e-3, RESOLUTION) == [32, 16, 24, 28, 30, 29]
    assert allowed_codes(3.3e-3, 1e-3, RESOLUTION) == [28]
    assert implied_code(-3.3e-3, 1e-3) == 35
    assert trial_codes(-3.3e-3, 1e-3, RESOLUTION) == [32, 48, 40, 36, 34, 35]


def test_codes_at_the_ends_and_at_a_tie():
    assert implied_code(40e-3, 1e-3) == 0
    assert implied_code(-40e-3, 1e-3) == 63
    assert not within_reach(40e-3, 1e-3) and not within_reach(-40e-3, 1e-3)
    assert within_reach(31.9e-3, 1e-3) and within_reach(-32e-3, 1e-3)
    # code 32 sits exactly on VREF_IN, so either side may be decided
    assert allowed_codes(0.0, 1e-3, RESOLUTION) == [31, 32]
    assert trial_codes(0.0, 1e-3, RESOLUTION) is None


def test_fine_codes_of_a_known_error():
    # 0.3 mV above with TRIM_HALF on, 62.5 uV a fine step: 4.8 steps down to the balance
    assert fine_trials(0.3e-3, 62.5e-6, RESOLUTION) == [48, 40, 44, 42, 43]
    assert allowed_fine(0.3e-3, 62.5e-6, RESOLUTION) == [43]
    # past the fine search's reach the ends are kept
    assert allowed_fine(2e-3, 62.5e-6, RESOLUTION) == [32]
    assert allowed_fine(-2e-3, 62.5e-6, RESOLUTION) == [63]
    assert fine_trials(0.25e-3, 62.5e-6, RESOLUTION) is None
    assert allowed_fine(0.25e-3, 62.5e-6, RESOLUTION) == [43, 44]


def test_edges_both_ways():
    time = np.arange(6) * 1.0
    signal = np.array([0, 0, 1, 1, 0, 0]) * DVDD
    assert edges(time, signal, THRESHOLD) == pytest.approx([1.5])
    assert edges(time, signal, THRESHOLD, rising=False) == pytest.approx([3.5])


def test_sequence_counts_four_and_saturates():
    cycles = 170 + 16 * 12
    always_below = expected_sequence(cycles, np.ones(cycles, dtype=bool), lambda *_: False)
    steps = [cycle for cycle, _ in always_below.moves]
    assert steps == [169 + 16 * 4, 169 + 16 * 8, 169 + 16 * 12]
    assert always_below.levels["az"][176] and always_below.levels["latch"][182]

    # a code near the top saturates at 95 with TRACK_LIMIT
    def below(*_):
        return False
    sequence = expected_sequence(170 + 16 * 4 * 50, np.ones(170 + 16 * 4 * 50, dtype=bool), below)
    assert sequence.fine.max() == 95 and sequence.fine[-1] == 95
    assert sequence.levels["track_limit"][-1] and not sequence.levels["track_limit"][169]


def test_sequence_with_track_low():
    cycles = 200
    sequence = expected_sequence(cycles, np.zeros(cycles, dtype=bool), lambda *_: False)
    assert not sequence.levels["comp_on"][0] and sequence.levels["comp_on"][2]
    assert sequence.levels["comp_on"][169] and not sequence.levels["comp_on"][170:].any()
    assert not sequence.levels["az"][170:].any() and not sequence.moves


@pytest.mark.parametrize("pretrim", [3.3e-3, -14.45e-3, 0.55e-3])
def test_clean_calibration(pretrim):
    result = check(calibration(pretrim), pretrim)
    assert result.failures == []
    segment = result.segments[0]
    assert result.final == implied_code(pretrim, LSB)
    assert result.residual == pytest.approx(pretrim + LSB * (result.final - 31.5), abs=1e-12)
    assert abs(result.residual) <= LSB / 2
    assert segment.fine in allowed_fine(level_error(pretrim, LSB, segment.code, 1), FINE_LSB, RESOLUTION)
    assert -FINE_LSB <= segment.ready_residual <= 0


def test_latch_on_the_az_edge():
    failures = check(calibration(3.3e-3, latch_cycle=10), 3.3e-3).failures
    assert len(failures) == 2
    assert "LATCH high in cycle 10 of step 1" in failures[0]
    assert "AZ falls 0.0 ns before LATCH rises in step 1" in failures[1]


def test_latch_one_cycle_early():
    failures = check(calibration(3.3e-3, latch_cycle=11), 3.3e-3).failures
    assert any("LATCH high in cycle 11" in failure for failure in failures)
    assert any("AZ falls 100.0 ns before LATCH" in failure for failure in failures)


def test_fine_latch_one_cycle_early():
    failures = check(calibration(3.3e-3, fine_latch_cycle=3), 3.3e-3).failures
    assert any("LATCH high in cycle 3 of fine step 1" in failure for failure in failures)
    assert any("AZ falls 100.0 ns before LATCH rises" in failure for failure in failures)


def test_ready_a_cycle_late():
    failures = check(calibration(3.3e-3, ready_cycle=171), 3.3e-3).failures
    assert len(failures) == 2
    assert "READY low in cycle 170" in failures[0]
    assert "READY rises 171.00 cycles" in failures[1]


def test_code_not_held_during_the_hold():
    failures = check(calibration(3.3e-3, hold_code=31), 3.3e-3).failures
    assert failures == ["code 31 in cycle 0 of the hold, expected 32"]


def test_wrong_final_code():
    result = check(calibration(3.3e-3, final_shift=1), 3.3e-3)
    assert result.final == 29
    assert result.residual == pytest.approx(0.925e-3, abs=1e-9)
    assert "final code 29, expected 28" in result.failures
    assert any(failure.startswith("residual +0.9250 mV") for failure in result.failures)
    assert "code 29 in cycle 0 of fine step 1, expected 28" in result.failures


def test_fine_line_stuck_low():
    trace = calibration(3.3e-3)
    trace["fine_seg1"] = np.zeros_like(trace["time"])
    failures = check(trace, 3.3e-3).failures
    assert any(failure.startswith("no thermometer code in cycle 0") for failure in failures)


def test_clean_tracking():
    # 3.3 mV above leaves code 28 at -0.025 mV with TRIM_HALF on, so the pair is 48 and 49
    result = check(calibration(3.3e-3, cycles=500, track=True), 3.3e-3)
    assert result.failures == []
    moves = result.segments[0].moves
    assert moves[0] == (169 + 16 * 4, result.segments[0].fine + 1)
    windows = [Window(170, 499, (48, 49), (48, 49), label="dither")]
    assert check_windows(result, windows) == []
    assert check_windows(result, [Window(170, 499, (48,), label="held")]) == [
        "held: fine codes 48, 49 in cycles 170 to 499, expected 48"]


def test_tracking_direction_slipped():
    result = check(calibration(3.3e-3, cycles=420, track=True, direction=-1), 3.3e-3)
    assert any(failure.startswith("fine code 47 in cycle 233, expected 49") for failure in result.failures)


def test_tracking_full_count_of_three():
    result = check(calibration(3.3e-3, cycles=420, track=True, full_count=3), 3.3e-3)
    assert any(failure.startswith("fine code 49 in cycle 217, expected 48") for failure in result.failures)


def test_tracking_at_the_top():
    # VREFP held 3 mV low runs the fine code up to 95, where TRACK_LIMIT rises
    cycles = 170 + 16 * 4 * 52
    result = check(calibration(0.2e-3, cycles=cycles, track=True, drift=-3e-3), 0.2e-3)
    assert result.failures == []
    assert result.segments[0].fine_codes[-1] == 95


def test_track_low_holds_the_code():
    cycles = 420
    track_on = np.zeros(cycles, dtype=bool)
    track_on[250:] = True
    result = check(calibration(3.3e-3, cycles=cycles, track_on=track_on), 3.3e-3)
    assert result.failures == []
    assert result.segments[0].moves == [(249 + 16 * 4, 49), (249 + 16 * 8, 48)]


def test_comparator_left_on_with_track_low():
    trace = calibration(3.3e-3, cycles=200)
    trace["comp_on"] = np.where(trace["time"] > FIRST + 2 * PERIOD, DVDD, 0.0)
    assert "COMP_ON high in cycle 170, expected low" in check(trace, 3.3e-3).failures


def test_reset_in_tracking():
    first = calibration(3.3e-3, cycles=400, track=True)
    second = calibration(3.3e-3)
    # the second calibration restarts 40 us later; its reset spans the edge at 40.35 us
    shift = 40e-6
    time = np.concatenate([first["time"][first["time"] < shift], second["time"] + shift])
    keep = first["time"] < shift
    trace = {"time": time}
    for name in first:
        if name == "time":
            continue
        head = first[name][keep]
        tail = second[name]
        if name == "rst_n":
            # low from 39.93 us, then the second calibration's own release
            head = np.where(first["time"][keep] >= 39.93e-6, 0.0, head)
        if name not in ("clk", "vref_in", "rst_n", "vnoise"):
            # every output at its reset value from the assertion
            held = second[name][0]
            head = np.where(first["time"][keep] >= 39.93e-6, held, head)
        trace[name] = np.concatenate([head, tail])
    result = check(trace, 3.3e-3)
    assert len(result.segments) == 2
    assert result.failures == []
    assert result.segments[0].cycles == 396


def test_missing_or_short_traces_fail():
    trace = calibration(3.3e-3)
    del trace["latch"]
    with pytest.raises(ValueError, match="latch"):
        check(trace, 3.3e-3)

    trace = calibration(3.3e-3)
    short = {name: values[:17000] for name, values in trace.items()}
    with pytest.raises(ValueError, match="before cycle 172"):
        check(short, 3.3e-3)

    trace = calibration(3.3e-3)
    trace["rst_n"] = np.zeros_like(trace["time"])
    with pytest.raises(ValueError, match="RST_N rises 0 times"):
        check(trace, 3.3e-3)

    trace = calibration(3.3e-3)
    trace["vnoise"] = np.where(trace["time"] > 10e-6, 1e-3, 0.0)
    with pytest.raises(ValueError, match="vnoise moves during the search"):
        check(trace, 3.3e-3)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "logic.txt"
    path.write_text("time v(vrefp)\n0 1.0\n1e-9 garbled\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "missing.txt")


def test_log_with_a_failure_fails():
    check_log("case01.log", "Circuit: MIRA\nNo. of Data Rows : 5824\n", FAILURE)
    with pytest.raises(BenchError, match="timestep too small"):
        check_log("case01.log", "Circuit: MIRA\nError: timestep too small\n", FAILURE)
    with pytest.raises(BenchError, match="d_cosim"):
        check_log("case01.log", "d_cosim: cannot load mira_cal.vvp\n", FAILURE)


def test_cases_have_one_answer():
    found = cases()
    assert len(found) == 50
    assert sum(1 for case in found if not case.windows) == 43
    for case in found:
        error = case.error * LSB
        assert trial_codes(error, LSB, RESOLUTION) is not None
        codes = allowed_codes(error, LSB, RESOLUTION)
        assert len(codes) == 1
        # the searches' cases may leave a fine trial on VREF_IN, where either side is right
        half = level_error(error, LSB, codes[0], 1)
        if case.windows:
            assert fine_trials(half, FINE_LSB, RESOLUTION) is not None
            assert len(allowed_fine(half, FINE_LSB, RESOLUTION)) == 1
        else:
            assert len(allowed_fine(half, FINE_LSB, RESOLUTION)) in (1, 2)
    finals = {implied_code(case.error * LSB, LSB) for case in found}
    assert {0, 15, 16, 31, 32, 47, 48, 63} <= finals


def test_sources_of_a_reset_case():
    case = next(case for case in cases() if case.resets)
    text = sources(case)
    assert text.count("\n") == 3
    assert text.startswith("vreset rst_n 0 pwl(0.000000e+00 {0.000000e+00*dvdd}")
    assert case.stop() > case.resets[0][1] + 172 * PERIOD
