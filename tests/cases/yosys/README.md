nokit_chain.v is a made-up design for the Yosys link check. It instantiates one sky130_fd_sc_hd__sdfxtp_1 and one nokit_dff, a cell name that no library defines, so the check must fail and name nokit_dff.
open_scan_input.v is a made-up scan chain whose second sdfxtp_1 leaves SCD unconnected; Yosys links it, so the check must fail and name SCD (review K-5).
