import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.model import (
    band_integral,
    first_order,
    fit_coupling,
    fit_first_order,
    fit_noise,
    fit_output,
    high_pass,
    noise_series,
    output_admittance,
    parse_levels,
)
from model_card import ModelCard

FREQ = np.logspace(3, 9, 121)
TAU = 40e-9


def impedance(gm=30e-3, coupling=0.15, tau=TAU, cdecap=2e-9, rdecap=0.1):
    return 1 / output_admittance(FREQ, gm, coupling, tau, cdecap, rdecap)


# replica loop

def test_first_order_gives_its_time_constant():
    gain, tau = fit_first_order(FREQ, 1.17 * first_order(FREQ, TAU))
    assert gain == pytest.approx(1.17, rel=1e-6)
    assert tau == pytest.approx(TAU, rel=1e-3)


def test_first_order_tells_double_time_constant():
    _, tau = fit_first_order(FREQ, first_order(FREQ, 2 * TAU))
    assert tau == pytest.approx(2 * TAU, rel=1e-3)


def test_first_order_second_pole_far_out():
    # a pole 20 times higher moves the fitted time constant by a few percent only
    response = first_order(FREQ, TAU) * first_order(FREQ, TAU / 20)
    _, tau = fit_first_order(FREQ, response)
    assert tau == pytest.approx(TAU * 1.05, rel=0.05)


def test_first_order_refuses_phase_lead():
    with pytest.raises(ValueError):
        fit_first_order(FREQ, 1 / first_order(FREQ, TAU) / 1000)
    with pytest.raises(ValueError):
        fit_first_order(FREQ, np.conj(first_order(FREQ, TAU)))


@pytest.mark.parametrize("freq, response", [
    (FREQ[:5], first_order(FREQ[:5], TAU)),
    (FREQ, np.where(FREQ > 1e6, np.nan, 1.0)),
    (FREQ[::-1], first_order(FREQ, TAU)),
    (FREQ, first_order(FREQ, TAU)[:-1]),
])
def test_first_order_garbled(freq, response):
    with pytest.raises(ValueError):
        fit_first_order(freq, response)


# gate share

def test_coupling_known():
    assert fit_coupling(FREQ, 0.17 * high_pass(FREQ, TAU), TAU) == pytest.approx(0.17, rel=1e-6)


def test_coupling_refuses_negative_share():
    with pytest.raises(ValueError):
        fit_coupling(FREQ, -0.17 * high_pass(FREQ, TAU), TAU)


# output impedance

def test_output_known_impedance():
    gm, cdecap, rdecap, error = fit_output(FREQ, impedance(), 0.15, TAU)
    assert gm == pytest.approx(30e-3, rel=1e-3)
    assert cdecap == pytest.approx(2e-9, rel=1e-3)
    assert rdecap == pytest.approx(0.1, rel=1e-2)
    assert error < 1e-3


@pytest.mark.parametrize("gm, cdecap, rdecap", [(60e-3, 2e-9, 0.1), (30e-3, 1e-9, 0.1), (30e-3, 2e-9, 0.2)])
def test_output_tells_factor_of_two(gm, cdecap, rdecap):
    found = fit_output(FREQ, impedance(gm=gm, cdecap=cdecap, rdecap=rdecap), 0.15, TAU)
    assert found[:3] == pytest.approx((gm, cdecap, rdecap), rel=1e-2)


def test_output_refuses_negative_impedance():
    with pytest.raises(ValueError):
        fit_output(FREQ, -impedance(), 0.15, TAU)


def test_output_garbled():
    with pytest.raises(ValueError):
        fit_output(FREQ, np.full(FREQ.size, np.nan + 0j), 0.15, TAU)
    with pytest.raises(ValueError):
        fit_output(FREQ[:3], impedance()[:3], 0.15, TAU)


# noise

def test_noise_known_terms():
    z = impedance()
    white, flicker = 3e-19, 4e-14
    spectrum = np.abs(z) * np.sqrt(white + flicker / FREQ)
    found_white, found_flicker, total = fit_noise(FREQ, spectrum, z)
    assert found_white == pytest.approx(white, rel=1e-3)
    assert found_flicker == pytest.approx(flicker, rel=1e-3)
    assert total ** 2 == pytest.approx(band_integral(FREQ, spectrum ** 2, FREQ[0], FREQ[-1]))


def test_noise_white_only():
    z = impedance()
    found_white, found_flicker, _ = fit_noise(FREQ, np.abs(z) * np.sqrt(3e-19), z)
    assert found_white == pytest.approx(3e-19, rel=1e-3)
    assert found_flicker == pytest.approx(0, abs=1e-18)


def test_noise_garbled():
    with pytest.raises(ValueError):
        fit_noise(FREQ, -np.ones(FREQ.size) * 1e-8, impedance())
    with pytest.raises(ValueError):
        fit_noise(FREQ, np.ones(FREQ.size - 1) * 1e-8, impedance())


def test_series_white_density():
    step = 1e-9
    series = noise_series(lambda f: np.full(f.shape, 4e-16), step, 200000, 7)
    assert np.var(series) == pytest.approx(4e-16 / (2 * step), rel=0.03)


def test_series_flicker_slope():
    step, count = 1e-9, 1 << 18
    series = noise_series(lambda f: 1e-10 / f, step, count, 3)
    power = np.abs(np.fft.rfft(series)) ** 2
    freq = np.fft.rfftfreq(count, step)
    low = power[(freq > 1e5) & (freq < 2e5)].mean()
    high = power[(freq > 1e7) & (freq < 2e7)].mean()
    assert low / high == pytest.approx(100, rel=0.25)


def test_series_seeded():
    density = lambda f: np.full(f.shape, 1e-16)
    first = noise_series(density, 1e-9, 1000, 5)
    assert np.array_equal(first, noise_series(density, 1e-9, 1000, 5))
    assert not np.array_equal(first, noise_series(density, 1e-9, 1000, 6))
    with pytest.raises(ValueError):
        noise_series(density, 0, 1000, 5)


# trim levels

def test_levels_parsed():
    levels = parse_levels("noise\nlevel 32 1536.28\nlevel 16 -13767.1\nlevel 32 1536.3\n")
    assert levels[16] == pytest.approx([-13.7671e-3])
    assert levels[32] == pytest.approx([1.53628e-3, 1.5363e-3])


@pytest.mark.parametrize("text", ["", "level 32\n", "level 32 abc\n"])
def test_levels_garbled(text):
    with pytest.raises(ValueError):
        parse_levels(text)


# card

def test_card_text_and_noise_source(tmp_path):
    parameters = {"offset": 1.5e-3, "lsb": 0.95e-3, "nominal_code": 32, "gm": 0.04,
                  "noise_white": 3e-19, "noise_flicker": 4e-14}
    card = ModelCard("mira_vrefp", parameters)
    assert card.text.startswith(".model mira_vrefp mira_model offset=0.0015 lsb=0.00095 nominal_code=32 gm=0.04")
    assert card.gate_density(1e3) == pytest.approx((3e-19 + 4e-17) / 0.04 ** 2)
    lines = card.noise_source(tmp_path, 1e-6, step=1e-9, seed=2)
    assert "filesource" in lines
    samples = np.loadtxt(tmp_path / "vnoise.txt")
    assert samples.shape == (1002, 2)
    assert samples[1, 0] == pytest.approx(1e-9)
