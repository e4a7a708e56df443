kit_first.txt and kisetta_first.txt are the output of sta/beside_cells.tcl on sta/beside.v from OpenSTA 3.1.0, with the kit's tt library and the beside library in the order that the name gives, at CLK 0.5 ns and every other input at 1.5 ns. The beside library was written by `kisetta merge --all-committed` from lib/tt at commit c1e14b5, so it holds dfxtp_1 and dfrtp_4; sdfxtp_1 was left out of it then, and the tests that read these reports build a beside library of those two cells. Their figures are the two libraries' own.

kit_cells.lib holds two made-up cells in the kit's form (kisetta_scan, with the scan flip-flop's function and setup and hold groups without `when`, and kisetta_plain, with fewer groups than Kisetta writes). Their tables and pin limits are made up and not taken from the kit. The tests put them behind the kit's own header to make a kit-like library.

default_limit.lib is a made-up library of one buffer, kisetta_limit_buf, with default_max_transition and no pin max_transition, whose output transition is 2.0 ns. input_slew.v instantiates it beside a dfxtp_1. sta/max_transition.tcl reads them to show which pins OpenSTA limits.
