import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.logic import (
    allowed_codes,
    check_calibration,
    edges,
    implied_code,
    trial_codes,
    within_reach,
)
from measure.waveform import WaveformError, read_wrdata
from logic import FAILURE, BenchError, cases
from runs import check_log

DVDD = 1.2
THRESHOLD = DVDD / 2
PERIOD = 100e-9
LSB = 1e-3
RESOLUTION = 10e-6
RELEASE = 330e-9
# rising CLK edges at 50 ns + k * 100 ns, so the first after release is at 350 ns
FIRST = 350e-9


def calibration(pretrim, latch_cycle=12, ready_cycle=146, hold_code=32, final_shift=0):
    """Waveforms of an ideal mira_cal and model on a 1 ns grid, with every edge on a grid point."""
    time = np.arange(0, 15300) * 1e-9
    cycle = np.floor((time - FIRST) / PERIOD + 1e-9).astype(int)
    clock = ((time >= 50e-9) & (((time - 50e-9) / PERIOD + 1e-9) % 1.0 < 0.5)).astype(float)

    code = np.full(time.size, 32)
    az = np.zeros(time.size)
    latch = np.zeros(time.size)
    code[(cycle >= 0) & (cycle < 34)] = hold_code

    decided = 0
    for step in range(6):
        trial = decided | (32 >> step)
        kept = trial if pretrim + LSB * (trial - 32) < 0 else decided
        start = 34 + 16 * step
        for position in range(16):
            at = cycle == start + position
            code[at] = trial if position < 15 else kept
            az[at] = 6 <= position <= 9
            latch[at] = position == latch_cycle
        decided = kept
    code[cycle >= 130] = decided + final_shift
    half = (cycle >= 130).astype(float)
    ready = (cycle >= ready_cycle).astype(float)

    trace = {
        "time": time,
        "vrefp": 1.0 + pretrim + LSB * (code - 32 + 0.5 * half),
        "vref_in": np.full(time.size, 1.0),
        "clk": DVDD * clock,
        "rst_n": DVDD * (time >= RELEASE),
        "trim_half": DVDD * half,
        "az": DVDD * az,
        "latch": DVDD * latch,
        "ready": DVDD * ready,
    }
    for bit in range(6):
        trace[f"trim{bit}"] = DVDD * ((code >> bit) & 1)
    return trace


def check(trace, pretrim):
    return check_calibration(trace, pretrim, LSB, RESOLUTION, PERIOD, THRESHOLD)


def test_codes_of_a_known_error():
    # 3.3 mV above at code 32: 32 and 30 and 29 are above VREF_IN, 16, 24 and 28 below
    assert implied_code(3.3e-3, LSB) == 28
    assert trial_codes(3.3e-3, LSB, RESOLUTION) == [32, 16, 24, 28, 30, 29]
    assert allowed_codes(3.3e-3, LSB, RESOLUTION) == [28]
    assert implied_code(-3.3e-3, LSB) == 35
    assert trial_codes(-3.3e-3, LSB, RESOLUTION) == [32, 48, 40, 36, 34, 35]


def test_codes_at_the_ends_and_at_a_tie():
    assert implied_code(40e-3, LSB) == 0
    assert implied_code(-40e-3, LSB) == 63
    assert not within_reach(40e-3, LSB) and not within_reach(-40e-3, LSB)
    assert within_reach(31.9e-3, LSB) and within_reach(-32e-3, LSB)
    # code 32 sits exactly on VREF_IN, so either side may be decided
    assert allowed_codes(0.0, LSB, RESOLUTION) == [31, 32]
    assert trial_codes(0.0, LSB, RESOLUTION) is None


def test_edges_both_ways():
    time = np.arange(6) * 1.0
    signal = np.array([0, 0, 1, 1, 0, 0]) * DVDD
    assert edges(time, signal, THRESHOLD) == pytest.approx([1.5])
    assert edges(time, signal, THRESHOLD, rising=False) == pytest.approx([3.5])


@pytest.mark.parametrize("pretrim", [3.3e-3, -14.45e-3, 0.55e-3])
def test_clean_calibration(pretrim):
    failures, final, residual = check(calibration(pretrim), pretrim)
    assert failures == []
    assert final == implied_code(pretrim, LSB)
    assert residual == pytest.approx(pretrim + LSB * (final - 31.5), abs=1e-12)
    assert abs(residual) <= LSB / 2


def test_latch_on_the_az_edge():
    failures, _, _ = check(calibration(3.3e-3, latch_cycle=10), 3.3e-3)
    assert len(failures) == 2
    assert "LATCH high in cycle 10 of step 1" in failures[0]
    assert "AZ falls 0.0 ns before LATCH rises in step 1" in failures[1]


def test_latch_one_cycle_early():
    failures, _, _ = check(calibration(3.3e-3, latch_cycle=11), 3.3e-3)
    assert any("LATCH high in cycle 11" in failure for failure in failures)
    assert any("AZ falls 100.0 ns before LATCH" in failure for failure in failures)


def test_ready_a_cycle_late():
    failures, _, _ = check(calibration(3.3e-3, ready_cycle=147), 3.3e-3)
    assert len(failures) == 2
    assert "READY low in cycle 146" in failures[0]
    assert "READY rises 147.00 cycles" in failures[1]


def test_code_not_held_during_the_hold():
    failures, _, _ = check(calibration(3.3e-3, hold_code=31), 3.3e-3)
    assert failures == ["code 31 in cycle 0 of the hold, expected 32"]


def test_wrong_final_code():
    failures, final, residual = check(calibration(3.3e-3, final_shift=1), 3.3e-3)
    assert final == 29
    assert residual == pytest.approx(0.8e-3, abs=1e-9)
    assert "final code 29, expected 28" in failures
    assert any(failure.startswith("residual +0.8000 mV") for failure in failures)


def test_missing_or_short_traces_fail():
    trace = calibration(3.3e-3)
    del trace["latch"]
    with pytest.raises(ValueError, match="latch"):
        check(trace, 3.3e-3)

    trace = calibration(3.3e-3)
    short = {name: values[:14000] for name, values in trace.items()}
    with pytest.raises(ValueError, match="before cycle 148"):
        check(short, 3.3e-3)

    trace = calibration(3.3e-3)
    trace["rst_n"] = np.zeros_like(trace["time"])
    with pytest.raises(ValueError, match="RST_N rises 0 times"):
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
    assert len(found) == 43
    for _, error in found:
        assert trial_codes(error * LSB, LSB, RESOLUTION) is not None
        assert len(allowed_codes(error * LSB, LSB, RESOLUTION)) == 1
    finals = {implied_code(error * LSB, LSB) for _, error in found}
    assert {0, 15, 16, 31, 32, 47, 48, 63} <= finals
