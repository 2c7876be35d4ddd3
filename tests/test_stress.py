import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.stress import (
    logic_nets,
    lv_devices,
    net_traces,
    pair_stress,
    saved_nets,
    split_pairs,
    sustained,
    terminal_pairs,
)
from measure.waveform import WaveformError, read_raw

LISTING = """\
   292 : n.xmira.xcore.x4.nsg13_lv_nmos xmira.xcore.a_1# trim5 xmira.xcore.a_2# 0 xmira.xcore.x4:sg13g2_lv_nmos_psp w=5e-07 l=1.3e-07
   293 : n.xmira.xcore.x30.nsg13_lv_pmos dvdd trim4 xmira.xcore.a_3# dvdd xmira.xcore.x30:sg13g2_lv_pmos_psp w=1e-06 l=1.3e-07
   294 : n.xmira.xcore.x31.nsg13_hv_nmos xmira.xcore.a_1# vcn vfb 0 xmira.xcore.x31:sg13g2_hv_nmos_psp w=1e-06 l=5e-06
   295 : n.xmira.xlsdn.x1.nsg13_lv_nmos comp cout 0 0 xmira.xlsdn.x1:sg13g2_lv_nmos_psp w=1e-06 l=1.3e-07
"""


def test_lv_devices_in_scope_only():
    devices = lv_devices(LISTING, "xmira.xcore")
    assert devices == {
        "n.xmira.xcore.x4.nsg13_lv_nmos": ("xmira.xcore.a_1#", "trim5", "xmira.xcore.a_2#", "0"),
        "n.xmira.xcore.x30.nsg13_lv_pmos": ("dvdd", "trim4", "xmira.xcore.a_3#", "dvdd"),
    }


def test_lv_devices_cut_line_fails():
    cut = LISTING.replace("0 xmira.xcore.x4:sg13g2_lv_nmos_psp w", "0 xmira.xcore.x4:sg13g2_lvWarning:")
    with pytest.raises(ValueError, match="unparsed"):
        lv_devices(cut, "xmira.xcore")
    with pytest.raises(ValueError, match="no low-voltage"):
        lv_devices(LISTING, "xmira.xother")


def test_pairs_and_nets():
    devices = {"n.a": ("d", "g", "s", "0"), "n.b": ("dvdd", "g", "s", "dvdd")}
    pairs = terminal_pairs(devices)
    assert pairs == [("0", "d"), ("0", "g"), ("0", "s"), ("d", "g"), ("d", "s"),
                     ("dvdd", "g"), ("dvdd", "s"), ("g", "s")]
    assert saved_nets(pairs) == ["d", "dvdd", "g", "s"]


def step_and_spike(level, spike, width):
    """A level from 1 ns on, with a spike of the given height and width at 5 ns."""
    time = np.array([0.0, 1e-9, 1.001e-9, 5e-9, 5e-9 + width / 2, 5e-9 + width, 10e-9])
    value = np.array([0.0, 0.0, level, level, level + spike, level, level])
    return time, value


def test_sustained_ignores_short_spike():
    time, value = step_and_spike(1.2, 0.1, 20e-12)
    assert sustained(time, value, 1e-9) == pytest.approx(1.2, abs=1e-9)
    assert value.max() == pytest.approx(1.3)


def test_sustained_keeps_long_excursion():
    # a 3 ns triangle of 0.1 V holds its peak less a third of its height for 1 ns
    time, value = step_and_spike(1.2, 0.1, 3e-9)
    assert sustained(time, value, 1e-9) == pytest.approx(1.3 - 0.1 / 3, abs=0.004)
    with pytest.raises(ValueError, match="shorter"):
        sustained(time, value, 20e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_stress_picks_largest_either_order(order):
    time = np.linspace(0, 10e-9, 1001)
    traces = net_traces({
        "v(a)": np.full_like(time, 1.25),
        "v(b)": np.full_like(time, 0.10),
        "c": np.where((time > 5e-9) & (time < 5.02e-9), 1.6, 1.1),
    })
    pairs = [("0", "a"), ("0", "c"), ("a", "b")][::order]
    held, peaks = pair_stress(time, traces, pairs, 1e-9)
    assert held[0] == (pytest.approx(1.25), "0", "a")
    assert peaks[0] == (pytest.approx(1.6), "0", "c")
    assert [entry[1:] for entry in peaks] == [("0", "c"), ("0", "a"), ("a", "b")]


def test_pair_stress_missing_net_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="no saved vector"):
        pair_stress(time, {"a": np.ones(11)}, [("a", "b")], 1e-9)


def write_raw(path, names, rows, points=None, flags="real"):
    header = [
        "Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
        f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)] + ["Binary:"]
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_read_raw(tmp_path):
    path = tmp_path / "lv.raw"
    write_raw(path, ["time", "xmira.xcore.a", "v(b)"], [[0.0, 1.0, 2.0], [1e-9, 1.5, 0.5]])
    time, traces = read_raw(path)
    assert time.tolist() == [0.0, 1e-9]
    assert traces["xmira.xcore.a"].tolist() == [1.0, 1.5]
    assert net_traces(traces)["b"].tolist() == [2.0, 0.5]


def test_read_raw_garbled(tmp_path):
    path = tmp_path / "lv.raw"
    write_raw(path, ["time", "a"], [[0.0, 1.0], [1e-9, 1.5]], points=3)
    with pytest.raises(WaveformError, match="numbers"):
        read_raw(path)
    write_raw(path, ["time", "a"], [[0.0, 1.0], [1e-9, 1.5]], flags="complex")
    with pytest.raises(WaveformError, match="not a real"):
        read_raw(path)
    path.write_text("Title: test\n")
    with pytest.raises(WaveformError, match="no binary"):
        read_raw(path)
    write_raw(path, ["time", "a"], [[1e-9, 1.0], [0.0, 1.5]])
    with pytest.raises(WaveformError, match="decreases"):
        read_raw(path)


def test_logic_domain_is_the_pmos_nets_and_ground():
    devices = lv_devices(LISTING, "xmira.xcore")
    logic = logic_nets(devices)
    assert logic == {"0", "dvdd", "trim4", "xmira.xcore.a_3#"}
    inner, inside = split_pairs(terminal_pairs(devices), logic)
    assert ("0", "xmira.xcore.a_1#") in inner and ("trim5", "xmira.xcore.a_2#") in inner
    assert ("0", "trim5") in inner
    assert sorted(inside) == [("dvdd", "trim4"), ("dvdd", "xmira.xcore.a_3#"), ("trim4", "xmira.xcore.a_3#")]
