"""Renders the three release decks of one CLK row and one RESET_B pulse deck of
dfrtp_4 and prints their SHA-256 as JSON.

dfrtp_4_keys.json holds the output of this script. The release decks' keys are those of
commit cb04370, which put the still and the shortest reset in one deck, so that the
shortest reset reads the still reset's reference delay, and the pulse and pulsing resets
in a deck each. The RESET_B pulse deck's key is that of commit 9acb69a, which placed
its falling edge a fixed wait after the start. tests/test_cells.py renders the same
decks and compares, so that no constant of any deck (the Q 50% level among them)
changes unseen.
"""
import hashlib
import json
import sys

from kisetta.pulse import ResetPulseDeck, reset_pulse_jobs
from kisetta.release import ReleaseDeck, ResetWidths, release_jobs

CELL = "sky130_fd_sc_hd__dfrtp_4"
PORTS = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
NETLIST = f"build/netlists/extracted/{CELL}.spice"
STATE_NET = "a_1108_47"
RULES = {"recovery": "capture", "removal": "block"}
# RESET_B pulse widths in the form that a library gives them, made up for the deck
WIDTHS = {0.01: 345.207e-12, 0.05: 369.158e-12, 0.1: 406.594e-12}
STATE = (("CLK", 1), ("D", 0))


def release_name(histories):
    return "release_" + "_".join(histories)


def decks():
    texts = {}
    widths = ResetWidths(WIDTHS, "the render script")
    for clk, histories, jobs in release_jobs([(0.01, 0.01), (0.01, 0.05)], RULES, widths):
        release = ReleaseDeck(CELL, "tt", "extracted", NETLIST, 1.8, 25, "tt", "/opt/pdk",
                              STATE_NET, ports=PORTS, sides=(("D", 1),),
                              title=f"CLK {clk} ns, {' and '.join(histories)} reset")
        for job in jobs:
            release.add(job)
        texts[release_name(histories)] = release.text()
    pulse = ResetPulseDeck(CELL, "tt", "extracted", NETLIST, 1.8, 25, "tt", "/opt/pdk",
                           STATE_NET, ports=PORTS, state=STATE,
                           title="RESET_B low pulse, Q stored high, CLK high, D low")
    for job in reset_pulse_jobs([0.01, 0.05]):
        pulse.add(job)
    return {**texts, "reset_pulse": pulse.text()}


def keys(texts):
    return {name: hashlib.sha256(text.encode()).hexdigest() for name, text in texts.items()}


if __name__ == "__main__":
    json.dump(keys(decks()), sys.stdout, indent=1, sort_keys=True)
    print()
