"""Parameters of the VREFP model from small-signal, noise and trim runs of the transistors."""

import re

import numpy as np

LEVEL = re.compile(r"^level\s+(\d+)\s+(\S+)\s*$")
FINE_LEVEL = re.compile(r"^fine\s+(\d+)\s+(\S+)\s*$")

# the gate's share of vrefp is fitted up to here, above which further poles bend it
COUPLING_BAND = 100e6

# span of the lowest frequencies whose noise sets the flicker term
FLICKER_DECADE = 10.0


def _check_spectrum(freq, values, name):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.size < 8 or values.shape != freq.shape:
        raise ValueError(f"{name}: need at least 8 points with one value each")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{name}: frequencies must be positive and rising")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: non-finite value")
    return freq, values


def first_order(freq, tau):
    """Response 1/(1 + s tau) of a first-order low-pass."""
    return 1 / (1 + 2j * np.pi * np.asarray(freq) * tau)


def fit_first_order(freq, response):
    """DC gain and time constant of a first-order low-pass, from its complex response.

    The gain is the response at the lowest frequency. The time constant is the least-squares
    solution of 1/h - 1 = s tau over the points whose magnitude is above half the gain, so that
    the poles beyond the first one barely weigh in.
    """
    freq, response = _check_spectrum(freq, response, "first-order response")
    gain = response[0]
    if abs(gain.imag) > 0.05 * abs(gain.real) or gain.real == 0:
        raise ValueError("first-order response: not flat and real at the lowest frequency")
    ratio = response / gain
    band = np.abs(ratio) > 0.5
    if np.count_nonzero(band) < 4:
        raise ValueError("first-order response: fewer than 4 points above half the gain")
    omega = 2 * np.pi * freq[band]
    excess = (1 / ratio[band] - 1).imag
    tau = float(np.sum(omega * excess) / np.sum(omega ** 2))
    if tau <= 0:
        raise ValueError("first-order response: phase leads, so no low-pass")
    return float(gain.real), tau


def high_pass(freq, tau):
    """Response s tau/(1 + s tau) of the gate's share of vrefp as the loop removes it."""
    s_tau = 2j * np.pi * np.asarray(freq) * tau
    return s_tau / (1 + s_tau)


def fit_coupling(freq, share, tau):
    """Share of vrefp that reaches the gate above the loop's bandwidth.

    share is V(g)/V(vrefp) with a current driven into vrefp, modelled as
    coupling s tau/(1 + s tau) up to COUPLING_BAND.
    """
    freq, share = _check_spectrum(freq, share, "gate share")
    band = freq <= COUPLING_BAND
    shape = high_pass(freq[band], tau)
    coupling = float(np.real(np.sum(np.conj(shape) * share[band])) / np.sum(np.abs(shape) ** 2))
    if not 0 <= coupling < 1:
        raise ValueError(f"gate share: coupling {coupling:.3g} outside 0 to 1")
    return coupling


def decap_admittance(freq, cdecap, rdecap):
    """Admittance of the decap in series with its resistance."""
    s = 2j * np.pi * np.asarray(freq)
    return s * cdecap / (1 + s * cdecap * rdecap)


def output_admittance(freq, gm, coupling, tau, cdecap, rdecap):
    """Admittance of the model at vrefp."""
    return gm * (1 - coupling * high_pass(freq, tau)) + decap_admittance(freq, cdecap, rdecap)


def fit_output(freq, impedance, coupling, tau):
    """gm, decap and its series resistance from the output impedance with the loop closed.

    The admittance is gm (1 - coupling s tau/(1 + s tau)) + s C/(1 + s R C). The three
    parameters are fitted on the relative error of the admittance by Levenberg-Marquardt in
    their logarithms, from gm at the lowest frequency, C at the lowest frequencies and R at
    the highest. Returns (gm, C, R, rms relative error).
    """
    freq, impedance = _check_spectrum(freq, impedance, "output impedance")
    if np.any(impedance.real <= 0):
        raise ValueError("output impedance: negative or zero real part")
    admittance = 1 / impedance
    omega = 2 * np.pi * freq

    def residual(logs):
        gm, cdecap, rdecap = np.exp(logs)
        ratio = output_admittance(freq, gm, coupling, tau, cdecap, rdecap) / admittance - 1
        return np.concatenate((ratio.real, ratio.imag))

    follower = admittance[0].real
    share = admittance - follower * (1 - coupling * high_pass(freq, tau))
    start = np.log([follower, np.median(share.imag[:4] / omega[:4]), impedance[-1].real])
    if not np.all(np.isfinite(start)):
        raise ValueError("output impedance: no positive start for gm, C and R")

    logs, damping = start, 1e-3
    error = residual(logs)
    for _ in range(200):
        jacobian = np.column_stack([(residual(logs + delta) - error) / 1e-6
                                    for delta in np.eye(3) * 1e-6])
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        trial = residual(logs + step)
        if trial @ trial < error @ error:
            logs, error, damping = logs + step, trial, damping / 3
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 4
            if damping > 1e9:
                break
    gm, cdecap, rdecap = np.exp(logs)
    return float(gm), float(cdecap), float(rdecap), float(np.sqrt(np.mean(error ** 2) * 2))


def band_integral(freq, density, start, stop):
    """Integral of a spectral density over a band, trapezoidal in linear frequency."""
    inside = (freq >= start) & (freq <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points from {start:g} to {stop:g} Hz")
    return float(np.trapezoid(density[inside], freq[inside]))


def fit_noise(freq, spectrum, impedance):
    """White and flicker current noise at vrefp that give the transistors' vrefp noise.

    spectrum is the .noise output in V/sqrt(Hz), impedance the model's own at the same
    frequencies. The current noise is white + flicker/f (A^2/Hz), turned into voltage by the
    impedance. Both terms are set so that the model's noise equals the transistors' over the
    whole band and over its lowest decade. Returns (white, flicker, total in V rms).
    """
    freq, spectrum = _check_spectrum(freq, spectrum, "noise spectrum")
    if np.any(spectrum < 0):
        raise ValueError("noise spectrum: negative density")
    gain = np.abs(np.asarray(impedance)) ** 2
    low = freq[0] * FLICKER_DECADE
    power = spectrum ** 2
    span = (freq[0], freq[-1])
    total = band_integral(freq, power, *span)
    matrix = np.array([
        [band_integral(freq, gain, *span), band_integral(freq, gain / freq, *span)],
        [band_integral(freq, gain, freq[0], low), band_integral(freq, gain / freq, freq[0], low)],
    ])
    targets = np.array([total, band_integral(freq, power, freq[0], low)])
    white, flicker = np.linalg.solve(matrix, targets)
    if flicker < 0:
        white, flicker = total / matrix[0, 0], 0.0
    elif white < 0:
        white, flicker = 0.0, total / matrix[0, 1]
    return float(white), float(flicker), float(np.sqrt(total))


def noise_series(density, step, count, seed):
    """Seeded samples whose one-sided spectral density is density(f), in units a sqrt(Hz).

    Unit white noise sampled at step has a one-sided density of 2 step, so its spectrum is
    shaped by sqrt(density/(2 step)). The mean is removed.
    """
    if step <= 0 or count < 2:
        raise ValueError("noise series: need a positive step and at least two samples")
    generator = np.random.default_rng(seed)
    white = generator.standard_normal(count)
    freq = np.fft.rfftfreq(count, step)
    shape = np.zeros(freq.size)
    shape[1:] = np.sqrt(np.asarray(density(freq[1:]), dtype=float) / (2 * step))
    return np.fft.irfft(np.fft.rfft(white) * shape, count)


def _parse_offsets(text, pattern, kind):
    levels = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2]) * 1e-6
        except ValueError:
            raise ValueError(f"{kind} line not numeric: {line.strip()!r}") from None
        levels.setdefault(int(match[1]), []).append(value)
    if not levels:
        raise ValueError(f"no {kind} lines")
    return levels


def parse_levels(text):
    """Offsets of VREFP from VREF_IN printed as "level CODE MICROVOLTS", as {code: [volts, ...]}."""
    return _parse_offsets(text, LEVEL, "level")


def parse_fine_levels(text):
    """Offsets at the nominal coarse code printed as "fine CODE MICROVOLTS", as {fine code: [volts, ...]}."""
    return _parse_offsets(text, FINE_LEVEL, "fine")


def fine_step(levels, low, high):
    """VREFP step a fine code from the levels at two fine codes."""
    for code in (low, high):
        if code not in levels:
            raise ValueError(f"no level at fine code {code}")
    return (levels[high][-1] - levels[low][-1]) / (high - low)
