"""Card of the VREFP model (ip/mira_model.va) from block runs of the transistors at one corner."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.model import (
    fine_step,
    fit_coupling,
    fit_first_order,
    fit_noise,
    fit_output,
    noise_series,
    output_admittance,
    parse_fine_levels,
    parse_levels,
)
from measure.waveform import read_trace, read_wrdata
from runs import BenchError, environment, ngspice

OSDI = ROOT / "build" / "model" / "mira_model.osdi"
BLOCKS = ROOT / "benches" / "model_blocks.sp"
NOMINAL = 32
HALF = 64
LOW_CODE, HIGH_CODE = 16, 48
FINE_CENTRE = 48
FINE_LOW, FINE_HIGH = 32, 64
POINTS = 121


def run_deck(folder, name, deck):
    """Run a deck in folder with the corner's header and netlist after its title line."""
    title, _, body = deck.partition("\n")
    path = Path(folder) / f"{name}.sp"
    path.write_text(f"{title}\n.include {environment('SIGNOFF_HEADER')}\n"
                    f".include {environment('SIGNOFF_NETLIST')}\n{body}")
    return ngspice(Path(folder), path, Path(folder) / f"{name}.log")


def read_complex(path, vectors):
    """Frequency and complex vectors from a wrdata file of real and imaginary pairs."""
    freq, values = read_wrdata(path)
    if values.shape[1] != 2 * vectors:
        raise BenchError(f"{path.name}: {values.shape[1]} columns, expected {2 * vectors}")
    if freq.size != POINTS:
        raise BenchError(f"{path.name}: {freq.size} frequencies, expected {POINTS}")
    return freq, [values[:, 2 * k] + 1j * values[:, 2 * k + 1] for k in range(vectors)]


def osdi_line():
    """Control line that loads the compiled model, which must exist."""
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing (make model)")
    return f"pre_osdi {OSDI}"


class ModelCard(str):
    """Text of the model card at one corner, with its parameters and the figures they came from."""

    def __new__(cls, name, parameters, figures=None):
        values = " ".join(f"{key}={value:.6g}" if isinstance(value, float) else f"{key}={value}"
                          for key, value in parameters.items())
        card = super().__new__(cls, f".model {name} mira_model {values}")
        card.name = name
        card.parameters = dict(parameters)
        card.figures = dict(figures or {})
        return card

    @property
    def text(self):
        return str(self)

    def gate_density(self, freq):
        """One-sided density (V^2/Hz) of the gate voltage that gives the model's noise."""
        freq = np.asarray(freq, dtype=float)
        current = self.parameters["noise_white"] + self.parameters["noise_flicker"] / freq
        return current / self.parameters["gm"] ** 2

    def noise_source(self, folder, stop, step=1e-9, seed=None, node="vnoise"):
        """Lines of a seeded transient noise source on the model's vnoise input.

        The samples go to folder/NODE.txt and an XSPICE filesource drives them. The seed is
        SIGNOFF_SEED, or 1 when it is unset, unless one is given. The model's own noise
        sources are silent in a transient, so its vnoise input takes this one in their place.
        """
        if seed is None:
            seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        count = int(np.ceil(stop / step)) + 2
        samples = noise_series(self.gate_density, step, count, seed)
        path = Path(folder) / f"{node}.txt"
        time = np.arange(count) * step
        path.write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, samples)))
        return (f"a{node} %v([{node}]) {node}_file\n"
                f".model {node}_file filesource(file=\"{path.name}\" amploffset=[0] amplscale=[1] "
                f"timeoffset=0 timescale=1 timerelative=false amplstep=false)\n")


def fit_response(folder, impedance="impedance.txt", loop="loop.txt"):
    """Frequencies, gm, tau_loop, coupling, cdecap, rdecap and the fit error from the impedance and loop runs."""
    freq, (output, share) = read_complex(Path(folder) / impedance, 2)
    loop_freq, (response,) = read_complex(Path(folder) / loop, 1)
    if not np.array_equal(freq, loop_freq):
        raise BenchError(f"{impedance} and {loop} differ in frequency")
    try:
        _, tau = fit_first_order(freq, response)
        coupling = fit_coupling(freq, share, tau)
        gm, cdecap, rdecap, fit_error = fit_output(freq, output, coupling, tau)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return freq, gm, tau, coupling, cdecap, rdecap, fit_error


def card_parameters(offset, lsb, fine_lsb, gm, tau, coupling, cdecap, rdecap):
    """The model's parameters from the fitted figures, less its noise."""
    return {
        "offset": offset,
        "lsb": lsb,
        "nominal_code": NOMINAL,
        "fine_lsb": fine_lsb,
        "fine_centre": FINE_CENTRE,
        "vlogic": float(environment("SIGNOFF_DVDD")),
        "gm": gm,
        "tau_loop": tau,
        "coupling": coupling,
        "cdecap": cdecap,
        "rdecap": rdecap,
    }


def model_card(folder, name="mira_vrefp"):
    """Run the block simulations in folder at the corner of the SIGNOFF_* environment and fit the card."""
    folder = Path(folder)
    log = run_deck(folder, "model_blocks", BLOCKS.read_text())

    levels = parse_levels(log)
    for code in (NOMINAL, LOW_CODE, HIGH_CODE):
        if code not in levels:
            raise BenchError(f"model_blocks.log has no level at code {code}")
    finals = [code for code in levels if code >= HALF]
    if len(finals) != 1:
        raise BenchError(f"model_blocks.log has {len(finals)} final codes")
    final = finals[0] - HALF
    offset = levels[NOMINAL][0]
    lsb = (levels[HIGH_CODE][0] - levels[LOW_CODE][0]) / (HIGH_CODE - LOW_CODE)
    if not 0.3e-3 < lsb < 3e-3:
        raise BenchError(f"trim step {lsb * 1e3:.3f} mV is not a trim step")
    try:
        fine_lsb = fine_step(parse_fine_levels(log), FINE_LOW, FINE_HIGH)
    except ValueError as error:
        raise BenchError(f"model_blocks.log: {error}") from None
    if not 0.02e-3 < fine_lsb < 0.2e-3:
        raise BenchError(f"fine step {fine_lsb * 1e6:.1f} uV is not a fine step")

    freq, gm, tau, coupling, cdecap, rdecap, fit_error = fit_response(folder)
    noise_freq, noise = read_trace(folder / "noise.txt")
    if not np.allclose(freq, noise_freq):
        raise BenchError("impedance, loop and noise runs differ in frequency")
    try:
        model_impedance = 1 / output_admittance(freq, gm, coupling, tau, cdecap, rdecap)
        white, flicker, total = fit_noise(freq, noise, model_impedance)
    except ValueError as error:
        raise BenchError(str(error)) from None

    parameters = card_parameters(offset, lsb, fine_lsb, gm, tau, coupling, cdecap, rdecap)
    parameters.update(noise_white=white, noise_flicker=flicker)
    figures = {
        "model_offset_mv": offset * 1e3,
        "model_lsb_mv": lsb * 1e3,
        "model_fine_lsb_uv": fine_lsb * 1e6,
        "model_gm_ms": gm * 1e3,
        "model_tau_loop_ns": tau * 1e9,
        "model_coupling_pct": coupling * 100,
        "model_cdecap_nf": cdecap * 1e9,
        "model_rdecap_ohm": rdecap,
        "model_fit_error_pct": fit_error * 100,
        "model_noise_white_pa_rthz": np.sqrt(white) * 1e12,
        "model_noise_flicker_na_rthz": np.sqrt(flicker) * 1e9,
        "transistor_noise_mv": total * 1e3,
        "search_code": final,
        "search_residual_mv": levels[final + HALF][0] * 1e3,
        "model_residual_mv": (offset + lsb * (final - NOMINAL + 0.5)) * 1e3,
    }
    return ModelCard(name, parameters, figures)
