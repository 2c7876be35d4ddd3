import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.model import fine_step, parse_fine_levels
from measure.settling import time_mean
from measure.track import (
    conversion_means,
    level_terms,
    lumped_charges,
    peak_to_peak,
    read_record,
    settling_count,
    write_record,
)

CASES = ROOT / "tests" / "cases"


# mean a conversion

def test_means_of_a_ramp():
    time = np.linspace(0, 10, 11)
    means = conversion_means(time, 2 * time, [0.0, 2.5, 7.0], 2.0)
    assert means == pytest.approx([2.0, 7.0, 16.0])


def test_means_agree_with_time_mean():
    generator = np.random.default_rng(3)
    time = np.concatenate(([0.0], np.sort(generator.uniform(0, 10, 400)), [10.0]))
    values = np.sin(3 * time) + generator.normal(0, 0.1, time.size)
    starts = [0.0, 1.234, 4.5, 8.0]
    expected = [time_mean(time, values, start, start + 2.0) for start in starts]
    assert conversion_means(time, values, starts, 2.0) == pytest.approx(expected, rel=1e-12)


def test_means_keep_repeated_times():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert conversion_means(time, values, [0.0, 1.0], 1.0) == pytest.approx([0.0, 1.0])


def test_means_outside_the_waveform():
    with pytest.raises(ValueError):
        conversion_means(np.linspace(0, 1, 5), np.zeros(5), [0.5], 1.0)


# settling, limit cycle and level terms

@pytest.mark.parametrize("errors, count", [
    ([1.0, 0.6, 0.2, -0.7, 0.1, 0.0], 4),
    ([0.1, -0.2, 0.3], 0),
    ([0.1, 0.2, -0.6], 3),
])
def test_settling_count(errors, count):
    assert settling_count(errors, 0.5) == count


def test_peak_to_peak_of_a_dither():
    assert peak_to_peak([44, 45, 44, 45, 46]) == 2


def test_empty_records():
    with pytest.raises(ValueError):
        settling_count([], 0.5)
    with pytest.raises(ValueError):
        peak_to_peak([])


def test_level_terms_at_a_known_code():
    cold = {"offset": 10.05e-3, "lsb": 0.92e-3, "fine_lsb": 57.5e-6}
    hot = {"offset": 10.12e-3, "lsb": 1.10e-3, "fine_lsb": 68.75e-6}
    # code 21 with the half-LSB cell, fine 42
    expected = -0.07e-3 + (-0.18e-3) * (-10.5) + (-11.25e-6) * (-6)
    assert level_terms(cold, hot, 21.5, 42) == pytest.approx(expected)
    assert level_terms(hot, hot, 21.5, 42) == 0


# charge lumps

def test_lumped_charges_of_a_constant_current():
    time = np.linspace(0, 300e-9, 3001)
    current = np.full(time.size, 1e-6)
    bit = 100e-9 / 13
    lumps = ((0, 4, 0.0), (4, 5, 0.0), (7, 13, 0.0))
    charges = lumped_charges(time, current, [0.0, 100e-9], lumps, bit)
    assert charges.shape == (2, 3)
    assert charges[1] == pytest.approx([4e-6 * bit, 1e-6 * bit, 6e-6 * bit])


def test_lumped_charges_keep_a_pulse_in_its_period():
    time = np.linspace(0, 110e-9, 11001)
    bit = 100e-9 / 13
    current = np.where((time > 4 * bit + 0.1e-9) & (time < 4 * bit + 1.1e-9), 1e-3, 0.0)
    charges = lumped_charges(time, current, [0.0], ((0, 4, 0.0), (4, 5, 0.0), (5, 13, 0.0)), bit)
    assert charges[0] == pytest.approx([0.0, 1e-12, 0.0], abs=2e-15)


# record file

def test_record_case():
    conversion, fine, error = read_record(CASES / "track_record.txt")
    assert list(conversion) == list(range(8))
    assert fine[-1] == 44
    assert error[1] == pytest.approx(-2.1422)
    assert settling_count(error * 1e-3, 0.5e-3) == 4
    assert peak_to_peak(fine[-4:]) == 1


def test_record_round_trip(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [48, 49, 49], [-1.2e-3, 0.25e-3, 0.05e-3])
    conversion, fine, error = read_record(path)
    assert list(fine) == [48, 49, 49]
    assert error == pytest.approx([-1.2, 0.25, 0.05])


def test_record_refuses_another_file(tmp_path):
    path = tmp_path / "other.txt"
    path.write_text("0 1 2\n")
    with pytest.raises(ValueError):
        read_record(path)


# fine levels of the block runs

def test_fine_levels_and_step():
    levels = parse_fine_levels("level 32 64.0\nfine 32 -932.462\nfine 64 1058.17\n")
    assert list(levels) == [32, 64]
    assert fine_step(levels, 32, 64) == pytest.approx((1058.17 + 932.462) * 1e-6 / 32)


@pytest.mark.parametrize("text", ["level 32 64.0\n", "fine 32 abc\n"])
def test_fine_levels_garbled(text):
    with pytest.raises(ValueError):
        parse_fine_levels(text)


def test_fine_step_needs_both_codes():
    with pytest.raises(ValueError):
        fine_step({32: [-0.9e-3]}, 32, 64)
