#!/usr/bin/env python3
"""Whole circuit from the supply ramp (benches/system.sp), its figures and the voltage across the core's lv devices."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import system_post
from measure.stress import lv_devices, logic_nets, net_traces, pair_stress, saved_nets, split_pairs, terminal_pairs, vector
from measure.waveform import read_raw
from runs import BenchError, environment, ngspice

DECK = ROOT / "benches" / "system.sp"
CORE = "xmira.xcore"
LISTED = 5

# the code inverters overshoot DVDD for tens of picoseconds at each edge (Miller charge), and
# trapezoidal integration rings by a few mV after it, so the stress that counts is the level
# held for 10 ns, and the peak is printed beside it
HOLD = 10e-9

# the code inverters are the core's only lv pmos, so their nets, with ground, are the DVDD
# domain, which sits at DVDD (1.32 V at fast_hot) by design; lv_stress_v holds the pairs that
# reach a node no supply or gate drives (the switches' sides and sources), lv_logic_v the rest
CODE = re.compile(r"^(code\d|half)\s*=\s*(\S+)", re.MULTILINE)


def compose(header, netlist, control):
    """The system deck after the corner's header and netlist, with its control block replaced."""
    title, _, body = DECK.read_text().partition("\n")
    before, found, rest = body.partition(".control\n")
    _, ended, after = rest.partition(".endc\n")
    if not found or not ended:
        raise BenchError(f"{DECK.name} has no .control block")
    return f"{title}\n.include {header}\n.include {netlist}\n{before}.control\n{control}\n.endc\n{after}"


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")

        # the core's lv devices and their nets, from ngspice's own flattening
        listing = folder / "listing.sp"
        listing.write_text(compose(header, netlist, "listing e\nquit 0"))
        devices = lv_devices(ngspice(folder, listing, folder / "listing.log"), CORE)
        pairs = terminal_pairs(devices)
        nets = " ".join(vector(net) for net in saved_nets(pairs))

        # the deck's own control block, with the nets saved and written to lv.raw after the run
        _, _, rest = DECK.read_text().partition(".control\n")
        control, _, _ = rest.partition(".endc\n")
        run = folder / "system.sp"
        run.write_text(compose(header, netlist, f"save {nets}\n{control.rstrip()}\n"
                                                f"set filetype=binary\nwrite lv.raw {nets}"))
        text = ngspice(folder, run, folder / "system.log")
        time, traces = read_raw(folder / "lv.raw")
        traces = net_traces(traces)
        inner, logic = split_pairs(pairs, logic_nets(devices))
        held, peaks = pair_stress(time, traces, inner, HOLD)
        logic_held, logic_peaks = pair_stress(time, traces, logic, HOLD)
        codes = CODE.findall(text)
        if len(codes) != 7:
            raise BenchError(f"system.log printed {len(codes)} of the 7 code bits")
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"system: {error}")

    system_post.main()
    for name, value in codes:
        print(f"{name} = {value}")
    print(f"{len(devices)} lv devices in {CORE}, {len(inner)} pairs of nets that reach an inner node, "
          f"{len(logic)} pairs in the DVDD domain")
    for title, found in (("inner, held for 10 ns", held), ("inner, peak", peaks),
                         ("DVDD domain, held for 10 ns", logic_held), ("DVDD domain, peak", logic_peaks)):
        print(f"largest voltages, {title}:")
        for volts, first, second in found[:LISTED]:
            print(f"  {volts:.4f} V between {first} and {second}")
    print(f"lv_stress_v = {held[0][0]:.4f}")
    print(f"lv_logic_v = {logic_held[0][0]:.4f}")
    print(f"lv_peak_v = {max(peaks[0][0], logic_peaks[0][0]):.4f}")


if __name__ == "__main__":
    main()
