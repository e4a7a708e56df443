"""Writes the OpenSTA reports of the timed-path tests.

Run from the repository root as `PYTHONPATH=. python3 tests/cases/path/make_reports.py`.
sta_report.txt is the output of sta/timed_path.tcl for the flop path on the
made-up dfxtp_1 results of tests/cases/liberty, and sta_report_scan.txt for the
scan path on those merged with tests/cases/when/sdfxtp_1_when_ascending.lib, both
at clock slews of 0.05 and 0.5 ns and a 0.005 pF wire, from the OpenSTA on PATH.
"""
import json
import tempfile
from pathlib import Path

from kisetta.liberty import merge_libraries, write_library
from kisetta.path import PATHS, sta_report

HERE = Path(__file__).resolve().parent
CASES = HERE.parent
SLEWS = (0.05, 0.5)
WIRE_LOAD = 0.005


def libraries(folder):
    """the flop library and the merged flop and scan library"""
    results = json.loads((CASES / "liberty" / "dfxtp_1_synthetic.json").read_text())
    header = json.loads((CASES / "liberty" / "header_tt.json").read_text())
    flop = write_library(results, header, Path(folder) / "dfxtp_1.lib",
                         "tests/cases/path/make_reports.py")
    scan = merge_libraries([flop, CASES / "when" / "sdfxtp_1_when_ascending.lib"],
                           Path(folder) / "dfxtp_1_sdfxtp_1.lib",
                           "tests/cases/path/make_reports.py")
    return flop, scan


def main():
    with tempfile.TemporaryDirectory() as folder:
        flop, scan = libraries(folder)
        (HERE / "sta_report.txt").write_text(sta_report(flop, PATHS["flop"], SLEWS, WIRE_LOAD))
        (HERE / "sta_report_scan.txt").write_text(
            sta_report(scan, PATHS["scan"], SLEWS, WIRE_LOAD))
    print(HERE / "sta_report.txt")
    print(HERE / "sta_report_scan.txt")


if __name__ == "__main__":
    main()
