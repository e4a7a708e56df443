sta_report.txt and sta_report_scan.txt are the output of sta/timed_path.tcl for the flop path and the scan path, written by make_reports.py from OpenSTA 3.1.0 on made-up libraries (the dfxtp_1 results of tests/cases/liberty, and for the scan path those merged with tests/cases/when/sdfxtp_1_when_ascending.lib). tests/test_path.py reruns the generator and compares.

flop_path_key.json is the SHA-256 of the flop path's deck as rendered by render_flop_path.py with kisetta/path.py and decks/flop_path.sp as they were at commit 0b8272f. The test renders the deck again through the current code and compares, so the flop path keeps its deck text and its ngspice cache key.
