nokit_chain.v is a made-up design for the Yosys link check. It instantiates one sky130_fd_sc_hd__sdfxtp_1 and one nokit_dff, a cell name that no library defines, so the check must fail and name nokit_dff.
