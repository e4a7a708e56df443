kit_first.txt is the output of sta/beside_kit.tcl with the kit's tt library read first and lib/tt/sky130_fd_sc_hd__dfxtp_1.lib second, at CLK 0.5 ns and D 1.5 ns, from OpenSTA 3.1.0 on regs.v mapped by Yosys 0.69. Its four figures are the written library's own.

clk_min_pulse_width.lib and width_template.lib are made-up min_pulse_width tables on CLK, not measured. The tests insert them into the committed library to see the check pass once the cell has such a group.
