"""Renders the dfxtp_1 timed-path deck and prints its SHA-256 as JSON.

flop_path_key.json holds the output of this script run on kisetta/path.py and
decks/flop_path.sp as they were at commit 0b8272f, before the scan path was added;
tests/test_path.py renders the same deck through the current code and compares. The
model library path is fixed and the netlist is a stub with the cell's port line,
because the deck takes no more than the netlist's name and ports from either.
"""
import hashlib
import json
import sys
import tempfile
from pathlib import Path

from kisetta import kit, path

CELL = "sky130_fd_sc_hd__dfxtp_1"
MODELS = "/opt/pdk/libs.tech/combined/sky130.lib.spice"
PORT_LINE = f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\n.ends\n"


def flop_path_deck():
    original = kit.model_library
    kit.model_library = lambda *args, **kwargs: MODELS
    try:
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / f"{CELL}.spice"
            netlist.write_text(PORT_LINE)
            return path.path_deck(CELL, netlist, "tt", (0.05, 0.5), 0.005)
    finally:
        kit.model_library = original


def keys():
    return {"flop_path": hashlib.sha256(flop_path_deck().encode()).hexdigest()}


if __name__ == "__main__":
    json.dump(keys(), sys.stdout, indent=1, sort_keys=True)
    print()
