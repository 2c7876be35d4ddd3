"""Voltage across the low-voltage devices of a block, from ngspice's expanded listing and a transient."""

import re

import numpy as np

# an expanded instance line of the kit's low-voltage MOS: "n.PATH d g s b PATH:sg13g2_lv_nmos_psp ..."
LISTED = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S*:sg13g2_lv_[np]mos_psp\s")
GROUND = "0"

# samples a hold window on the uniform grid of the sustained measure
SAMPLES = 20


def lv_devices(listing, scope):
    """Terminals (d, g, s, b) of every low-voltage MOS under the instance path scope, by device name."""
    devices = {}
    for line in listing.splitlines():
        if f": n.{scope}." not in line or "sg13g2_lv" not in line:
            continue
        match = LISTED.match(line)
        if match is None:
            raise ValueError(f"unparsed device line: {line.strip()[:120]!r}")
        devices[match[1]] = match.group(2, 3, 4, 5)
    if not devices:
        raise ValueError(f"the listing holds no low-voltage MOS under {scope}")
    return devices


def terminal_pairs(devices):
    """Every distinct pair of nets that one device joins, in a fixed order."""
    pairs = set()
    for terminals in devices.values():
        nets = sorted(set(terminals))
        pairs.update((a, b) for index, a in enumerate(nets) for b in nets[index + 1:])
    return sorted(pairs)


def logic_nets(devices):
    """Nets of the low-voltage PMOS devices and ground, which are the DVDD logic domain of a block
    whose only low-voltage PMOS are its DVDD gates."""
    return {net for name, terminals in devices.items() if name.endswith("lv_pmos") for net in terminals} | {GROUND}


def split_pairs(pairs, logic):
    """Pairs with a net outside the logic domain, and pairs inside it."""
    inner = [pair for pair in pairs if not set(pair) <= logic]
    return inner, [pair for pair in pairs if set(pair) <= logic]


def vector(net):
    return f"v({net})"


def saved_nets(pairs):
    """The nets of the pairs that the transient must save, ground left out."""
    return sorted({net for pair in pairs for net in pair} - {GROUND})


def sustained(time, across, hold):
    """Largest level that a voltage keeps for at least the hold time."""
    if time[-1] - time[0] < hold:
        raise ValueError(f"waveform of {time[-1] - time[0]:g} s is shorter than the hold of {hold:g} s")
    step = hold / SAMPLES
    grid = np.arange(time[0], time[-1] + step / 2, step)
    level = np.interp(grid, time, across)
    return float(np.lib.stride_tricks.sliding_window_view(level, SAMPLES + 1).min(axis=1).max())


def net_traces(traces):
    """Saved vectors by net name, whether ngspice wrote them as v(net) or as the bare net."""
    nets = {}
    for name, values in traces.items():
        net = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        nets[net.lower()] = values
    return nets


def pair_stress(time, traces, pairs, hold):
    """Held and peak voltage across the pairs, as (held list, peak list), each [(volts, a, b)], largest first.

    traces holds the saved voltages by net name, as net_traces gives them.

    Pairs are taken in the order of their peaks, and the held levels stop once a peak lies
    below the largest held level found, since no later pair can hold more than its peak.
    """
    peaks = []
    for a, b in pairs:
        try:
            first = traces[a] if a != GROUND else 0.0
            second = traces[b] if b != GROUND else 0.0
        except KeyError as missing:
            raise ValueError(f"no saved vector {missing} for the pair {a} and {b}") from None
        across = np.abs(np.broadcast_to(np.asarray(first - second, dtype=float), time.shape))
        peaks.append((float(across.max()), a, b, across))
    if not peaks:
        raise ValueError("no pair of nets to measure")
    peaks.sort(key=lambda entry: entry[0], reverse=True)

    held = []
    for peak, a, b, across in peaks:
        if held and peak <= held[0][0]:
            break
        held.append((sustained(time, across, hold), a, b))
        held.sort(reverse=True)
    return held, [(peak, a, b) for peak, a, b, _ in peaks]
