"""Waveform measurements of the MIRA testbenches."""

from measure.waveform import WaveformError, read_trace, read_wrdata
from measure.settling import (
    bit_window_deviation,
    load_shift,
    msb_error,
    msb_error_pct,
    pattern_agreement,
    quiet_level,
    signed_deviation,
    time_mean,
    value_at,
)
from measure.charge import conversion_charges, integrate, largest, sample_charges
from measure.ready import dc_error, error_before_trim, ready_error, ready_time
from measure.kick import crossings, edge_excursions
from measure.spectrum import SpectrumError, codes_from_bits, folded_bin, sinad
from measure.events import EventError, decisions, levels_at, read_vcd
from measure.model import (
    fit_coupling,
    fit_first_order,
    fit_noise,
    fit_output,
    noise_series,
    output_admittance,
)

# files written by the decks with wrdata, one vector each
WAVEFORMS = {
    "vrefp": ("vrefp.txt", "v(vrefp)"),
    "vref_in": ("vref_in.txt", "v(vref_in)"),
    "icdac": ("icdac.txt", "i(v.xcdac.vam)"),
    "ready": ("ready.txt", "v(ready)"),
    "avdd_current": ("avdd_current.txt", "current of the AVDD source"),
    "az": ("az.txt", "v(az)"),
}
FILES = {name: entry[0] for name, entry in WAVEFORMS.items()}

__all__ = [
    "EventError",
    "FILES",
    "SpectrumError",
    "WAVEFORMS",
    "WaveformError",
    "bit_window_deviation",
    "codes_from_bits",
    "conversion_charges",
    "crossings",
    "dc_error",
    "decisions",
    "edge_excursions",
    "error_before_trim",
    "folded_bin",
    "fit_coupling",
    "fit_first_order",
    "fit_noise",
    "fit_output",
    "integrate",
    "largest",
    "levels_at",
    "load_shift",
    "msb_error",
    "msb_error_pct",
    "noise_series",
    "output_admittance",
    "pattern_agreement",
    "quiet_level",
    "read_trace",
    "read_vcd",
    "read_wrdata",
    "ready_error",
    "ready_time",
    "sample_charges",
    "signed_deviation",
    "sinad",
    "time_mean",
    "value_at",
]
