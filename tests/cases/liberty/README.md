dfrtp_4_synthetic.json holds made-up results of sky130_fd_sc_hd__dfrtp_4 in the Liberty writer's form, not measured and not taken from the kit. Every table value in it differs from every other, so a table, row or arc that the writer or reader mixes up shows in the round trip. It carries the groups that the cell needs beyond dfxtp_1: a clear group with cell_fall and fall_transition only, recovery_rising and removal_rising groups with rise_constraint only, a RESET_B low pulse width, setup and hold groups with `when` and `sdf_cond`, and the ff group's clear attribute.
