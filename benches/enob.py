#!/usr/bin/env python3
"""ENOB at a Nyquist input, with the VREFP model at the corner driving an ideal CDAC.

Usage: python3 benches/enob.py [--card FILE]

The model card comes from model_card() at the corner unless --card names a file
that holds one.
"""

import argparse
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.events import EventError, decisions, read_vcd
from measure.spectrum import SpectrumError, codes_from_bits, sinad
from runs import BenchError, environment, ngspice

DECK = ROOT / "benches" / "enob.sp"
OSDI = Path("build") / "model" / "mira_model.osdi"

BIT_PERIOD = 100e-9 / 13
CONVERSION_PERIODS = 13
BITS = 10
SAMPLES = 1024
CYCLES = 511
WARMUP = 8

# the first clock edge starts the first conversion
FIRST_START = BIT_PERIOD
GROUP_NODES = [f"p{group}" for group in range(1, BITS)]
LAST_NODE = "lsb"

MODEL_NAME = re.compile(r"^\s*\.model\s+(\S+)\s+mira_model\b", re.IGNORECASE | re.MULTILINE)


def card_parts(result):
    """Card text and the lines of the vnoise source from what model_card() returned."""
    if isinstance(result, str):
        card, noise = result, None
    elif isinstance(result, dict):
        card, noise = result.get("card"), result.get("noise")
    elif isinstance(result, (tuple, list)) and len(result) == 2:
        card, noise = result
    else:
        raise BenchError(f"model_card() returned {type(result).__name__}, expected the card text")
    if not isinstance(card, str):
        raise BenchError("model_card() returned no card text")
    if noise is not None and not isinstance(noise, str):
        raise BenchError("model_card() returned a noise source that is not netlist text")
    return card, noise


def model_card_at_corner(folder, card_file):
    if card_file:
        return card_parts(Path(card_file).read_text())
    try:
        from model_card import model_card
    except ImportError as error:
        raise BenchError(f"benches/model_card.py can't be imported: {error}") from None
    card = model_card(folder)
    return card_parts((str(card), card.noise_source(folder, stop_time())))


def conversion_starts(count):
    return [FIRST_START + CONVERSION_PERIODS * BIT_PERIOD * index for index in range(count)]


def stop_time():
    last = conversion_starts(WARMUP + SAMPLES)[-1]
    return last + (CONVERSION_PERIODS + 1) * BIT_PERIOD


def build_deck(folder, card, noise):
    found = MODEL_NAME.findall(card)
    if len(found) != 1:
        raise BenchError(f"the card defines {len(found)} mira_model models, expected one")
    if noise is None:
        noise = "vnoise vnoise 0 dc 0"
    elif not re.search(r"^\s*\S+\s+(%v\(\[)?vnoise\b", noise, re.IGNORECASE | re.MULTILINE):
        raise BenchError("the noise source from model_card() does not drive vnoise")

    title, _, body = DECK.read_text().partition("\n")
    body = (body.replace("@MODEL@", found[0])
                .replace("@OSDI@", str(Path.cwd() / OSDI))
                .replace("@STOP@", f"{stop_time() * 1e9:.3f}n"))
    if "@" in body:
        raise BenchError(f"{DECK} has a marker left unfilled")
    parameters = f".param cycles={CYCLES} samples={SAMPLES} warmup={WARMUP}"
    text = "\n".join([
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        parameters,
        card.strip(),
        noise.strip(),
        body,
    ])
    path = folder / "enob.sp"
    path.write_text(text)
    return path


def simulate(folder, deck):
    ngspice(folder, deck, folder / "enob.log")


def record_codes(folder):
    """Output codes of the conversions after the warm-up."""
    events = read_vcd(folder / "bits.vcd")
    starts = conversion_starts(WARMUP + SAMPLES)[WARMUP:]

    # groups are read before the next conversion resets them, and the last
    # decision after the edge that takes it
    group_times = [start + (CONVERSION_PERIODS - 0.5) * BIT_PERIOD for start in starts]
    last_times = [start + (CONVERSION_PERIODS + 0.5) * BIT_PERIOD for start in starts]
    names = GROUP_NODES + [LAST_NODE]
    times = [group_times] * len(GROUP_NODES) + [last_times]
    return codes_from_bits(decisions(events, names, times))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--card", help="file with a .model card in place of model_card()")
    args = parser.parse_args()

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        card, noise = model_card_at_corner(folder, args.card)
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing, run make model")

        deck = build_deck(folder, card, noise)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        simulate(folder, deck)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        codes = record_codes(folder)
        result = sinad(codes, CYCLES, bits=BITS)
    except (BenchError, EventError, SpectrumError, OSError) as error:
        print(f"enob: {error}", file=sys.stderr)
        return 1

    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"ngspice CPU time: {seconds:.1f} s, codes {codes.min()} to {codes.max()}")
    print(f"sinad_db = {result['sinad_db']:.3f}")
    print(f"sfdr_db = {result['sfdr_db']:.3f}")
    print(f"enob_bits = {result['enob_bits']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
