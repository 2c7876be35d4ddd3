import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.events import EventError, decisions, levels_at, read_vcd
from measure.spectrum import SpectrumError, codes_from_bits, folded_bin, harmonic_bins, sinad

LENGTH = 1024
CYCLES = 511
AMPLITUDE = 512 * 10 ** (-0.5 / 20)


def sine(amplitude=AMPLITUDE, cycles=CYCLES, phase=0.3, order=1):
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * order * cycles * n / LENGTH + order * phase)


def quantised(phase=0.3):
    return np.floor(512 + sine(phase=phase)).astype(int)


def bit_matrix(codes):
    return (codes[:, None] >> np.arange(9, -1, -1)) & 1


# spectrum

@pytest.mark.parametrize("phase", [0.3, 1.1])
def test_ideal_quantiser(phase):
    # uniform quantisation noise of 1/12 LSB^2 gives 61.46 dB at -0.5 dBFS; a
    # coherent record of 1,024 codes lands within 0.04 bits of it at any phase,
    # while twice the noise would cost 0.5 bits
    expected = (10 * np.log10(6 * AMPLITUDE**2) - 1.76) / 6.02
    result = sinad(quantised(phase), CYCLES, bits=10)
    assert result["enob_bits"] == pytest.approx(expected, abs=0.05)
    assert result["signal_bin"] == CYCLES


def test_known_noise():
    # 1,023 noise bins estimate the noise power to about 4%, or 0.2 dB
    sigma = 2.0
    noise = np.random.default_rng(7).normal(0.0, sigma, LENGTH)
    result = sinad(512 + sine() + noise, CYCLES)
    expected = 10 * np.log10(AMPLITUDE**2 / 2 / sigma**2)
    assert result["sinad_db"] == pytest.approx(expected, abs=0.6)


def test_known_harmonics_are_folded():
    record = 512 + sine() + sine(AMPLITUDE * 1e-3, order=3) + sine(AMPLITUDE * 10**-3.5, order=2)
    result = sinad(record, CYCLES)
    expected = -10 * np.log10(1e-6 + 10**-7)
    assert result["sinad_db"] == pytest.approx(expected, abs=0.01)
    assert result["thd_db"] == pytest.approx(-expected, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert 2 in result["harmonic_bins"] and 509 in result["harmonic_bins"]


def test_folding():
    assert folded_bin(1022, LENGTH) == 2
    assert folded_bin(1533, LENGTH) == 509
    assert folded_bin(511, LENGTH) == 511
    assert harmonic_bins(CYCLES, LENGTH, 3) == [2, 509]


def test_wrong_signal_bin():
    with pytest.raises(SpectrumError, match="signal bin"):
        sinad(quantised(), 509, bits=10)


def test_bits_msb_first():
    assert list(codes_from_bits([[1, 0, 1], [0, 1, 1]])) == [5, 3]
    codes = quantised()
    assert np.array_equal(codes_from_bits(bit_matrix(codes)), codes)


def test_bits_in_reverse_order_are_caught():
    with pytest.raises(SpectrumError):
        sinad(codes_from_bits(bit_matrix(quantised())[:, ::-1]), CYCLES, bits=10)


def test_last_bit_one_conversion_late_is_caught():
    bits = bit_matrix(quantised())
    bits[:, -1] = np.roll(bits[:, -1], 1)
    good = sinad(quantised(), CYCLES, bits=10)["enob_bits"]
    assert sinad(codes_from_bits(bits), CYCLES, bits=10)["enob_bits"] < good - 1.0


@pytest.mark.parametrize("record, cycles, message", [
    (None, CYCLES, "no record"),
    ([], CYCLES, "power of two"),
    (np.zeros((32, 32)), CYCLES, "dimensions"),
    (np.arange(1000), CYCLES, "power of two"),
    (np.full(LENGTH, 512), CYCLES, "constant"),
    (np.r_[np.nan, np.arange(LENGTH - 1)], CYCLES, "non-finite"),
    (["a"] * LENGTH, CYCLES, "not numeric"),
    (np.arange(LENGTH), 512, "Nyquist"),
    (np.arange(LENGTH), 510, "share a factor"),
])
def test_bad_records(record, cycles, message):
    with pytest.raises(SpectrumError, match=message):
        sinad(record, cycles)


def test_codes_outside_the_range():
    codes = quantised()
    with pytest.raises(SpectrumError, match="outside"):
        sinad(codes + 600, CYCLES, bits=10)
    with pytest.raises(SpectrumError, match="whole number"):
        sinad(codes + 0.5, CYCLES, bits=10)


def test_bad_decisions():
    with pytest.raises(SpectrumError):
        codes_from_bits([[0, 2, 1]])
    with pytest.raises(SpectrumError):
        codes_from_bits([1, 0, 1])


# events

VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! p1 $end
$var wire 1 " lsb $end
$enddefinitions $end
$dumpvars
0!
x"
$end
#1000000
1!
#2000000
0"
#3000000
0!
1"
"""


def test_read_vcd(tmp_path):
    path = tmp_path / "bits.vcd"
    path.write_text(VCD)
    events = read_vcd(path)
    assert list(levels_at(events, "p1", [0.5e-9, 1.5e-9, 3.5e-9])) == [0, 1, 0]
    matrix = decisions(events, ["p1", "lsb"], [[1.5e-9, 3.5e-9], [2.5e-9, 3.5e-9]])
    assert matrix.tolist() == [[1, 0], [0, 1]]


def test_vcd_unknown_and_missing(tmp_path):
    path = tmp_path / "bits.vcd"
    path.write_text(VCD)
    events = read_vcd(path)
    with pytest.raises(EventError, match="unknown"):
        levels_at(events, "lsb", [1.5e-9])
    with pytest.raises(EventError, match="no node"):
        levels_at(events, "p2", [1.5e-9])
    with pytest.raises(EventError):
        read_vcd(tmp_path / "none.vcd")


@pytest.mark.parametrize("text", [
    VCD.replace("$enddefinitions $end", ""),
    VCD.replace("$timescale 1 fs $end", ""),
    VCD.replace("#2000000", "#2000a00"),
    VCD.replace("#3000000", "#500"),
    VCD.replace('1"', '1?'),
])
def test_garbled_vcd(tmp_path, text):
    path = tmp_path / "bits.vcd"
    path.write_text(text)
    with pytest.raises(EventError):
        read_vcd(path)
