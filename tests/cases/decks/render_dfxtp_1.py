"""Renders dfxtp_1 decks of each kind and prints their SHA-256 as JSON.

dfxtp_1_keys.json holds the output of this script at commit 3dac994, before the
table of cell facts; tests/test_cells.py renders the same decks through the
table and compares.
"""
import hashlib
import json
import sys

from kisetta.deck import ConstraintDeck, Job
from kisetta.pulse import PulseDeck, PulseJob
from kisetta.tables import DelayDeck

CELL = "sky130_fd_sc_hd__dfxtp_1"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
NETLIST = f"build/netlists/extracted/{CELL}.spice"
SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00159673, 0.00509897, 0.0162829, 0.0519977, 0.166049, 0.530264]


def legacy_decks():
    """the decks as the code before the table renders them"""
    decks = {}
    for arc in ("rise", "fall"):
        deck = ConstraintDeck(CELL, "tt", "extracted", NETLIST, 1.8, 25, "tt", "/opt/pdk", arc,
                              "a_891_413", ports=PORTS, title=f"D {arc} CLK 0.01 ns")
        first = deck.add(Job(f"{arc[0]}00", arc, 0.01, 0.01, full=True))
        deck.add(Job(f"{arc[0]}01", arc, 0.01, 0.05, neighbour=first))
        decks[f"constraint_{arc}"] = deck.text()
    for pulse in ("high", "low"):
        deck = PulseDeck(CELL, "tt", "extracted", NETLIST, 1.8, 25, "tt", "/opt/pdk", "rise",
                         "a_891_413", ports=PORTS, title=f"CLK {pulse} pulse, D rise",
                         pulse=pulse)
        first = deck.add(PulseJob(f"{pulse[0]}r0", "rise", pulse, 0.01))
        deck.add(PulseJob(f"{pulse[0]}r1", "rise", pulse, 0.05, neighbour=first))
        decks[f"pulse_{pulse}"] = deck.text()
    decks["delay"] = DelayDeck(CELL, "tt", "extracted", NETLIST, 1.8, 25, "tt", "/opt/pdk",
                               SLEWS, LOADS, ports=PORTS).text()
    return decks


def keys(decks):
    return {name: hashlib.sha256(text.encode()).hexdigest() for name, text in decks.items()}


if __name__ == "__main__":
    json.dump(keys(legacy_decks()), sys.stdout, indent=1, sort_keys=True)
    print()
