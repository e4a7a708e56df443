"""Writes the sdfxtp_1 test libraries of the when-group check and one report.

Run from the repository root as `PYTHONPATH=. python3 tests/cases/when/make_cases.py`.
The four .lib files beside this script are its output, written through
kisetta.liberty.write_library. Their numbers are made up: every setup and hold
table is one constant, and no two groups share a constant, so a check that
OpenSTA reports names exactly one group. The CLK to Q arc and the CLK and D
capacitances are copied from the made-up dfxtp_1 results in tests/cases/liberty.
SCD and SCE have made-up capacitances of their own, so that a timed path into SCD
shows which pin's capacitance OpenSTA loads n1 with.
report_sce_1.txt is the output of sta/when_groups.tcl on the ascending library
with SCE held at 1, from the OpenSTA on PATH.
"""
import copy
import json
import tempfile
from pathlib import Path

from kisetta.liberty import write_library
from kisetta.stacheck import INSTANCE, WHEN_PAIR, _sta, when_netlist

HERE = Path(__file__).resolve().parent
CASES = HERE.parent
CELL = "sky130_fd_sc_hd__sdfxtp_1"

# pin, when and sdf_cond of each group pair, in the order they are written
GROUPS = (
    ("D", "!SCE", "SCE == 1'b0"),
    ("SCD", "SCE", "SCE == 1'b1"),
    ("SCE", "D&!SCD", "D == 1'b1 && SCD == 1'b0"),
    ("SCE", "!D&SCD", "D == 1'b0 && SCD == 1'b1"),
)
CHECKS = ("setup_rising", "hold_rising")
SENSES = ("rise_constraint", "fall_constraint")
INDEX = [0.05, 0.5, 1.5]


def constant(rank, check, sense):
    """ns: the tenths name the group pair, the hundredths the check, the thousandths the edge"""
    return round(0.1 * rank + 0.01 * (CHECKS.index(check) + 1)
                 + 0.001 * (SENSES.index(sense) + 1), 6)


def results(ranks, when=True):
    """sdfxtp_1 results whose group pair i holds the constants of ranks[i]"""
    flop = json.loads((CASES / "liberty" / "dfxtp_1_synthetic.json").read_text())
    clock_to_q = next(arc for arc in flop["timing"] if arc["timing_type"] == "rising_edge")
    data = flop["pins"]["D"]
    cell = {
        "cell": CELL, "corner": "tt", "configuration": "nominal", "view": "plain",
        "pushout_pct": 10.0, "area": 26.2752,
        "pg_pins": copy.deepcopy(flop["pg_pins"]),
        "ff": {"state": ["IQ", "IQ_N"], "clocked_on": "CLK",
               "next_state": "(D&!SCE) | (SCD&SCE)"},
        "pins": {"CLK": copy.deepcopy(flop["pins"]["CLK"]),
                 "D": copy.deepcopy(data),
                 "SCD": {"direction": "input", "rise_capacitance": 0.00247,
                         "fall_capacitance": 0.00238},
                 "SCE": {"direction": "input", "rise_capacitance": 0.00331,
                         "fall_capacitance": 0.00319},
                 "Q": copy.deepcopy(flop["pins"]["Q"])},
        "timing": [copy.deepcopy(clock_to_q)],
    }
    for (pin, condition, sdf_cond), rank in zip(GROUPS, ranks):
        for check in CHECKS:
            arc = {"pin": pin, "related_pin": "CLK", "timing_type": check,
                   "index_1": INDEX, "index_2": INDEX}
            if when:
                arc["when"] = condition
                arc["sdf_cond"] = sdf_cond
            for sense in SENSES:
                value = constant(rank, check, sense)
                arc[sense] = [[value] * len(INDEX) for _ in INDEX]
            cell["timing"].append(arc)
    return cell


# the two SCE pairs swap constants between the ascending and descending files,
# so that a check taking the first, the last or the larger group shows which
LIBRARIES = {
    "sdfxtp_1_when_ascending.lib": ((1, 2, 3, 4), True),
    "sdfxtp_1_when_descending.lib": ((1, 2, 4, 3), True),
    "sdfxtp_1_no_when_ascending.lib": ((1, 2, 3, 4), False),
    "sdfxtp_1_no_when_descending.lib": ((1, 2, 4, 3), False),
}


def write_libraries(folder):
    header = json.loads((CASES / "liberty" / "header_tt.json").read_text())
    for name, (ranks, when) in LIBRARIES.items():
        write_library(results(ranks, when), copy.deepcopy(header), Path(folder) / name,
                      "tests/cases/when/make_cases.py")
    return [Path(folder) / name for name in LIBRARIES]


def report(folder):
    netlist = Path(folder) / "kisetta_top.v"
    netlist.write_text(when_netlist(CELL, ["CLK", "D", "SCD", "SCE"]))
    return _sta("when_groups.tcl", {
        "KISETTA_LIBERTY": str(HERE / "sdfxtp_1_when_ascending.lib"),
        "KISETTA_NETLIST": str(netlist), "KISETTA_INSTANCE": INSTANCE,
        "KISETTA_RELATED_PIN": "CLK", "KISETTA_CLOCK_SLEW": repr(WHEN_PAIR[0]),
        "KISETTA_DATA_SLEW": repr(WHEN_PAIR[1]), "KISETTA_CASE": "SCE 1",
        "KISETTA_PINS": "D SCD"})


def main():
    for path in write_libraries(HERE):
        print(path)
    with tempfile.TemporaryDirectory() as folder:
        (HERE / "report_sce_1.txt").write_text(report(folder))
    print(HERE / "report_sce_1.txt")


if __name__ == "__main__":
    main()
