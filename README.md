# Kisetta

Kisetta characterises the setup-hold trade-off of the sky130_fd_sc_hd sequential cells from the kit's own transistor netlists. It traces the interdependent setup-hold contour of each constrained arc in ngspice, writes the knee of the contour as Liberty setup and hold tables that OpenSTA reads, and (in later work) measures how per-transistor Vth mismatch moves that knee and compares a resampled worst-of-N register margin with the analytic max-of-N.

Three cells are built end to end at tt (1.80 V, 25 C): sky130_fd_sc_hd__dfxtp_1, the reset flip-flop sky130_fd_sc_hd__dfrtp_4 and the scan flip-flop sky130_fd_sc_hd__sdfxtp_1. What is not built yet is listed, a row each, in signoff/pending.

## Commands

On a fresh machine, from the repository root:

| Purpose | Command |
|---|---|
| all set-up, then the main job on the default sample (dfxtp_1 at tt) | `make` |
| the tests: unit tests, the project's own checks and `signoff run` | `make test` |

`make` installs the Python packages (numpy, scipy, matplotlib, liberty-parser, pytest) and checks that the tools below are on PATH. It then writes build/lib/tt/sky130_fd_sc_hd__dfxtp_1.lib, merges it with the committed dfrtp_4 and sdfxtp_1 libraries into the full library build/lib/tt/kisetta_sky130_fd_sc_hd__tt.lib and the beside library build/lib/tt/kisetta_sky130_fd_sc_hd__tt_beside.lib, and writes the results under build/results/tt. Every search of that build starts from the committed seed table of dfxtp_1 (see Seed tables below). `make test` also reruns dfrtp_4 and sdfxtp_1 at one grid pair of each constrained arc against their committed libraries, seeded from their own tables, and times the paths of dfxtp_1 and into the scan pin of sdfxtp_1. `make merge` writes both merged libraries of tt from the committed files in lib/tt and runs no ngspice, `make lib` builds every cell afresh from unseeded searches and refreshes the committed libraries and seed tables in lib/, `make report` writes reports/dfxtp_1_tt.md, reports/dfrtp_4_tt.md and reports/sdfxtp_1_tt.md, and `.ci/run` is what CI runs.

The stages can also be run one at a time with `python3 -m kisetta STAGE` (extract, delays, constraints, pulse, compare, lib, seeds, merge, check-lib, pulse-check, beside, offgrid, path, knees, convergence, report, transients, all, bench); `--cell` names a cell (dfxtp_1 unless given), `--workers N` or KISETTA_WORKERS sets the number of ngspice processes, one thread each, `merge` and `all` take `--committed CELL` to merge a cell's committed library as it is, `merge --all-committed` merges every committed library of the corner and no built one, and `knees --all-arcs` reruns recovery, removal and the pulse widths besides the knees. `all`, `knees` and `offgrid` read the cell's committed seed table unless given `--unseeded` (or `--seeds FILE` for another table of one cell), and `all --unseeded` writes a fresh table to build/lib/CORNER/CELL.seeds at its end.

## Cells

kisetta/cells.py holds one table of cell facts, which the deck renderers, the flow, the Liberty writer and the tests read; a test checks that the signoff configuration's cell list is the table's.

| Cell | Storage | Constrained arcs (rule) | Held while measured | Pulse widths | Delay arcs | Stored-value net |
|---|---|---|---|---|---|---|
| dfxtp_1 | flip-flop, CLK rising | D rise and D fall pulses (capture) | | CLK high and low | CLK to Q rising_edge | a_891_413 |
| dfrtp_4 | flip-flop, CLK rising, clear "!RESET_B" | D rise and D fall pulses (capture); RESET_B recovery_rising (capture) and removal_rising (block) | RESET_B high for D, CLK to Q and the CLK pulses; D high for recovery and removal; CLK and D each low and high for the RESET_B pulse and RESET_B to Q | CLK high and low, RESET_B low | CLK to Q rising_edge, RESET_B to Q clear | a_1108_47 |
| sdfxtp_1 | flip-flop, CLK rising, next_state "(D&!SCE) \| (SCD&SCE)" | D when !SCE, SCD when SCE, SCE when D&!SCD and when !D&SCD, each a rise and a fall pulse (capture) | SCE low for D, SCE high for SCD, D and SCD at the levels of each SCE condition; SCD low and high for D, D low and high for SCD; SCE and SCD low for CLK to Q | CLK high and low | CLK to Q rising_edge | a_1349_413 |

Each constrained arc names the delay group and table that its reference delay is compared with in reruns (CLK to Q for the D pulses, the CLK pulses and recovery; RESET_B to Q for the RESET_B pulse). dfrtp_4's setup and hold are written without `when`, as the kit writes them, so that its groups pair with the kit's when both libraries are read; they are measured with RESET_B high. Its D axis adds 0.125, 0.15 and 0.175 ns to the constraint index and its RESET_B pulse axis adds 0.375, 0.625 and 1.25 ns to the pulse index, because its hold and its RESET_B pulse bend there and the shared indexes missed the off-grid bound (3.49 ps and 5.86 ps).

sdfxtp_1's setup and hold groups carry `when` and `sdf_cond` on every constrained pin: D when !SCE, SCD when SCE, and two pairs on SCE, when D&!SCD and when !D&SCD. Each arc is a pulse of its pin with the other inputs held at the levels that its `when` names. An input that the condition leaves free (SCD for D, D for SCD) is measured low and high, and the larger setup and the larger hold are written (DR-21). A rising SCE pulse with D high and SCD low selects SCD's low level, so it captures a Q fall: the start check then compares Q with SCE's pulse level, and the reference delay is compared with cell_fall. The CLK pulse widths are searched with SCE low at both SCD levels; a probe of the scan states (SCE high, SCD the data) at CLK 0.01, 0.15 and 1.5 ns found no width more than 0.09 ps above these (review K-4 in doc/design_review.rst). Its pin axis adds 0.175, 0.375 and 1.25 ns to the constraint index, because on the shared index the off-grid check missed by up to 6.74 ps, and a second round adds pin 0.2125 ns and CLK 0.375 ns for SCE when D&!SCD (4.22 ps). Each round's slews are searched in decks of their own, so the decks of the earlier slews kept their cache keys. dfrtp_4's RESET_B pulse table adds 0.875 ns in the same way, in decks of its own, after a 3.05 ps miss where the widest side state changes. OpenSTA 3.1 applies a group with `when` only where the case analysis makes it true, and takes the larger of several groups where it leaves them undecided (doc/when_groups.rst).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every measurement, one single-threaded session per deck |
| the sky130A PDK in $PDK_ROOT | cell netlists, libs.tech/combined/sky130.lib.spice, the tt Liberty header and tables, the LEF |
| `signoff` | the project's sign-off; also writes the extracted netlists (`signoff extract`) |
| OpenSTA (`sta`) | reads every Liberty file written, and gives the values used by the off-grid and timed-path checks |
| Yosys | maps a small registered design with every library written, and links a two-cell scan chain (sta/scan_chain.v) of sdfxtp_1, whose multiplexer dfflibmap does not infer |
| Magic | used by `signoff extract` |

`signoff run signoff/kisetta_tt.toml` judges the committed library against fresh ngspice runs. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending with its reason, and no release is cut while that list holds a row.

## Reading Kisetta's library beside the kit's

Each corner has two merged libraries, written together by `kisetta merge` from the cell libraries.

| Library | Groups | Use |
|---|---|---|
| build/lib/CORNER/kisetta_sky130_fd_sc_hd__CORNER.lib (full) | every group as written, with its `when` and `sdf_cond` | read on its own, for example with case analysis on the scan cell (doc/when_groups.rst), and judged by `signoff run` |
| build/lib/CORNER/kisetta_sky130_fd_sc_hd__CORNER_beside.lib (beside) | the kit's timing groups of each cell | read after the kit's library to time a design |

`make merge` writes both libraries of tt from the committed files in lib/tt and runs no ngspice. `make` writes them from the freshly built dfxtp_1 and the committed dfrtp_4 and sdfxtp_1. Both libraries are named kisetta_sky130_fd_sc_hd__CORNER inside the file.

Kisetta's libraries hold only the sequential cells that it characterises, so a design is timed with the kit's library for every other cell. The kit's library must be read first and the beside library second, because OpenSTA times a cell that both define from the library read last:

```
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty build/lib/tt/kisetta_sky130_fd_sc_hd__tt_beside.lib
read_verilog design.v
link_design top
```

The instance still links to the cell of the library read first (its liberty_cell property names that library), but its timing arcs come from the cell read last. OpenSTA 3.1 pairs a timing group of the cell read last with the earlier cell's only where the pin, related pin, timing type, `when`, `sdf_cond` and the set of rise and fall tables agree. A group of either cell without its pair draws warning 1111 ("timing group ... not found") in both orders, and OpenSTA then keeps the earlier library's group. The full library must therefore not be read beside the kit's: read after the kit's library, the full library draws warning 1111 about sdfxtp_1, whose groups carry `when`, and the beside library draws none.

Each cell of the beside library carries exactly the kit's timing groups, read from the kit's Liberty of the corner. A written group with the kit's `when` and `sdf_cond` is carried as it is. A group or table that the kit's cell lacks is not carried, and `kisetta merge` lists it. Where the full library splits a kit group by `when`, the beside group holds, point by point, the larger value of the written groups over the states that the kit's group covers. A kit group without `when` on a pin covers every state in which that pin changes next_state:

| Pin of sdfxtp_1 | States that the kit's group covers | Written groups merged |
|---|---|---|
| D | !SCE | D when !SCE |
| SCD | SCE | SCD when SCE |
| SCE | D&!SCD and !D&SCD | SCE when D&!SCD and SCE when !D&SCD |

A kit group is carried only when the written groups' `when` holds in every state that it covers. A cell that lacks one of the kit's groups, or one of the states of a group, is left out of the beside library, `kisetta merge` prints the reason, and the cell stands on signoff/pending by name. Delay groups, and groups on a pin that next_state does not name (CLK, RESET_B), are carried only where a written group matches the kit's exactly. All three built cells are written to the beside library.

Every input pin carries max_transition at the value of the kit's pin (1.5 ns), written by `kisetta lib` and by the beside writer. OpenSTA 3.1 applies default_max_transition to outputs only and takes an input pin's limit from the library read last, so a library without these would remove the kit's own input limits in the beside order. Note that OpenSTA checks no slew at the pins of an ideal clock: with a 2.0 ns transition on the clock port, the violation at CLK is reported only once the clock is propagated (`set_propagated_clock`). sta/max_transition.tcl shows both, and that default_max_transition limits the output and not the input of a made-up cell.

`kisetta beside` checks the beside library. sta/beside.v holds one instance of each characterised cell, with every input on a port of its own and a kit inverter on an output. sta/beside_cells.tcl reads both libraries in each order, sets the CLK transition to 0.5 ns and every other input to 1.5 ns, and reports every setup, hold, recovery and removal check of each cell of the beside library at its pin. It then makes the port of each pulsed pin the only clock in turn and reports its pulse widths, at 0.5 ns for CLK and 1.5 ns for RESET_B. 0.5 and 1.5 ns are grid points of both libraries off the diagonal, so a table read with swapped indices would match neither library. The slews in the report must equal those set. Each figure must match the table of one library within 0.5 ps and not the other's. The check passes when every figure comes from Kisetta's tables with the kit's library read first, every figure comes from the kit's tables with Kisetta's read first, and neither order prints a warning of any kind. `kisetta all` runs it after check-lib, which also has OpenSTA read and Yosys map the beside library. The reading order is checked for tt only, the one corner built.

The figures below (ns) come from `python3 -m kisetta beside` after `make merge` at commit 7b9c4b5, on the libraries that lib/tt holds after issue 22 with the input limits written. Neither order printed a warning.

| Cell | Figure | kit, then Kisetta | Kisetta's table | Kisetta, then kit | kit's table |
|---|---|---|---|---|---|
| dfrtp_4 | CLK pulse high | 0.513889 | 0.513889 | 0.833333 | 0.833333 |
| dfrtp_4 | CLK pulse low | 0.581622 | 0.581622 | 0.833333 | 0.833333 |
| dfrtp_4 | D setup rise | 0.874711 | 0.874711 | 0.153774 | 0.153774 |
| dfrtp_4 | D setup fall | 1.099204 | 1.099204 | 0.502895 | 0.502895 |
| dfrtp_4 | D hold rise | 0.428784 | 0.428784 | -0.113153 | -0.113153 |
| dfrtp_4 | D hold fall | 0.301796 | 0.301796 | -0.384149 | -0.384149 |
| dfrtp_4 | RESET_B recovery rise | 0.158994 | 0.158994 | 0.163540 | 0.163540 |
| dfrtp_4 | RESET_B removal rise | 0.823274 | 0.823274 | 0.829230 | 0.829230 |
| dfrtp_4 | RESET_B pulse low | 1.856570 | 1.856570 | 2.500000 | 2.500000 |
| dfxtp_1 | CLK pulse high | 0.521871 | 0.521871 | 0.833333 | 0.833333 |
| dfxtp_1 | CLK pulse low | 0.578350 | 0.578350 | 0.833333 | 0.833333 |
| dfxtp_1 | D setup rise | 0.873912 | 0.873912 | 0.147671 | 0.147671 |
| dfxtp_1 | D setup fall | 1.089404 | 1.089404 | 0.498012 | 0.498012 |
| dfxtp_1 | D hold rise | 0.435914 | 0.435914 | -0.114374 | -0.114374 |
| dfxtp_1 | D hold fall | 0.294197 | 0.294197 | -0.414667 | -0.414667 |
| sdfxtp_1 | CLK pulse high | 0.521154 | 0.521154 | 0.833333 | 0.833333 |
| sdfxtp_1 | CLK pulse low | 0.580279 | 0.580279 | 0.833333 | 0.833333 |
| sdfxtp_1 | D setup rise | 0.995735 | 0.995735 | 0.234341 | 0.234341 |
| sdfxtp_1 | D setup fall | 1.186513 | 1.186513 | 0.605434 | 0.605434 |
| sdfxtp_1 | D hold rise | 0.327951 | 0.327951 | -0.204706 | -0.204706 |
| sdfxtp_1 | D hold fall | 0.223640 | 0.223640 | -0.520868 | -0.520868 |
| sdfxtp_1 | SCD setup rise | 1.038531 | 1.038531 | 0.317348 | 0.317348 |
| sdfxtp_1 | SCD setup fall | 1.228446 | 1.228446 | 0.602993 | 0.602993 |
| sdfxtp_1 | SCD hold rise | 0.302190 | 0.302190 | -0.280389 | -0.280389 |
| sdfxtp_1 | SCD hold fall | 0.206379 | 0.206379 | -0.511102 | -0.511102 |
| sdfxtp_1 | SCE setup rise | 0.999160 | 0.999160 | 0.274624 | 0.274624 |
| sdfxtp_1 | SCE setup fall | 1.163811 | 1.163811 | 0.578579 | 0.578579 |
| sdfxtp_1 | SCE hold rise | 0.355298 | 0.355298 | -0.243768 | -0.243768 |
| sdfxtp_1 | SCE hold fall | 0.237073 | 0.237073 | -0.498895 | -0.498895 |

## Method

A deck is rendered from the templates in decks/ and runs in one ngspice session that loops over slew pairs and search steps in its .control section. Pass and fail are judged inside the deck from measurements that cannot fail. A point passes when the CLK to Q delay is at most 1.1 times the reference delay (10% pushout, declared in the library as violation_delay_degrade_pct) and Q stays within 10% of its new rail from capture until the last input edge plus four reference delays. The maximum timestep is 5 ps, the largest step where halving it moved each knee by less than 0.3 ps in the convergence run recorded in the report.

Every search keeps a passing and a failing skew and ends when they lie at most 0.1 ps apart. Both ends are simulated first, also where the data window is empty (the two data ramps then cancel and D holds its start level). Each step takes its point from a continuous figure measured at the two ends, the Q level at the pushout time in half swings. A point that fails with Q past half swing there (Q falls back, or never reaches 90%) takes its most negative margin instead, so the figure's sign always agrees with the pass rule, which never reads it.

| Step | Rule |
|---|---|
| secant | regula falsi with the Illinois rule, interpolating the inverse hyperbolic tangent of the figure where both ends lie within 0.9 of half swing |
| placement | 0.045 ps past the predicted root on the side of the farther end, and at least 0.05 ps inside the bracket |
| midpoint | after two steps that together failed to halve the bracket, when the end figures do not differ in sign, and once the bracket is within 0.2 ps |
| step cap | 48, three steps for each halving of the widest bracket (6 ns at 1.5 ns slews); reaching it stops the run |

A search starts from the bracket that its caller gives: the unseeded bracket (plus and minus the relaxed skew for an asymptote, from the empty window to both skews relaxed for the knee), a straight line through the two points before it on a grid row, or a prediction plus or minus a half-width. An end that misses becomes the other end and the bracket doubles toward the unseeded limit, at most 16 times; a limit that misses stops the run. The knee's failing end starts at the offset -(setup asymptote + hold asymptote)/2 where that sum is negative, because the data window is empty below it. A plain midpoint bisection on the same brackets is kept for `kisetta bench`, which runs both searches side by side.

The CLK pulse width is the narrowest CLK pulse, at its 50% points, at which the cell still works under the capture rule. The pulse is the sum of two ramps of the CLK slew, so a pulse narrower than its full ramp (slew / 0.6) is a runt that never reaches the rail, and not a pulse with moved edges. A high pulse is judged at the rising edge that starts it, and Q must hold its captured level across the falling edge to the window end. A low pulse is judged at the rising edge that ends it, with CLK high from the loading edge and D changed a relaxed skew before the falling edge that starts the pulse. D's edge has a 0.01 ns slew and comes a relaxed skew before the pulse, and it holds its new level. Each width is searched in the deck for D rise and D fall, from width 0 (the two ramps cancel) to the relaxed width, to a bracket of 0.1 ps, and the library holds the larger of the two as the min_pulse_width group on CLK: rise_constraint for the high pulse, fall_constraint for the low pulse. The pulse index is the constraint index with 0.125, 0.15 and 0.175 ns added, because the width bends where it grows as wide as its full ramp. `kisetta pulse-check` reads the written widths at CLK 0.01 ns back from the merged library and runs them again in decks of their own, with CLK driven by one source of plain corners and the saved Q waveforms judged in Python: each pulse must pass at its written width for both D edges and fail 1 ps short of it for at least one.

The written setup and hold of each D pulse are the knee of its contour, bisected on the diagonal from the corner of the setup and hold asymptotes. A rising D pulse gives setup rise_constraint and hold fall_constraint, a falling pulse the reverse. The constraint tables use the kit's index (0.01, 0.5 and 1.5 ns) with 0.05, 0.1, 0.25, 0.75 and 1.0 ns added on both axes. dfxtp_1 adds D 0.175 ns and CLK 0.175 and 1.25 ns in a round of decks of its own, because its knee bends between CLK 0.1 and 0.25 ns, between CLK 1.0 and 1.5 ns and between D 0.1 and 0.25 ns, where the constraint index missed the off-grid bound by up to 5.58 ps. Full contours are traced at the kit's 9 slew pairs, and knees alone at the other grid pairs (81 of dfxtp_1).

The off-grid check bisects knees directly at the midpoint of every interval of both axes, paired on the diagonal and the anti-diagonal; at each interval next to a slew that a cell adds to the constraint index, at every midpoint of the other axis; and at the pairs that a cell keeps because a direct knee once missed there (dfxtp_1: CLK 1.25 ns, D 0.175 ns, which is now on its grid, and CLK 0.175 ns, D 0.03 ns). Each figure is compared with OpenSTA's reading of the written library at the same slews. `make library`, and so `make report`, checks every pair (51 of dfxtp_1). CI's sample (`make sample`, `kisetta all --diagonal`) checks the diagonal pairs and the kept pairs only (20 of dfxtp_1), because every pair does not fit the CI plan (the CI plan below).

Recovery and removal of dfrtp_4 are single searches of RESET_B's release edge, with D held high, on the grid of CLK slew by RESET_B slew. Recovery is the least time from RESET_B's 50% rising point to CLK's 50% rising point at which the flip-flop still captures D under the capture rule; removal is the least time from CLK's 50% rising point to RESET_B's at which Q stays within 10% of 0 V from the clock edge to the window end (the block rule), with the reference delay of the recovery twin of its history; after the shortest reset both borrow the still reset's recovery reference at the same pair, because the shortest reset's own reference run moves its assertion with the release and never settles. The block rule's figure is Q's largest distance from 0 V over that window. Both arcs depend on the history of the reset, so each is searched after four histories and the larger value is written. Every history starts in operation: a fast CLK pulse with D and RESET_B high stores Q high, and RESET_B then falls at its own slew, because a start in reset leaves the node between the RESET_B nfet and the master's feedback pull-down at 0 V where a falling RESET_B leaves it near -65 mV for microseconds.

| History | Clock between the assertion and the judged edge |
|---|---|
| still | low, for as long as the one pulse of the next history takes |
| pulse | one fast pulse, 0.5 ns high |
| pulsing | four fast pulses of a 1.03 ns period, the judged edge following as the next |
| shortest | low; RESET_B is asserted one written RESET_B min_pulse_width before the earlier of its release and the CLK edge |

The shortest reset reads the written width at the job's RESET_B slew, interpolated along the pulse index where the slew lies between its points, from the build's own RESET_B pulse results, or from the seed table in a seeded run, whose widths are those of the committed library. Every run of a release deck stops with an error when the stored-value net is not high as RESET_B starts to fall, when RESET_B is asserted after the clock edge or is above half swing at the clock edge before its release, and, except after the shortest reset, when the stored-value net is not cleared before the first of the judged edges. The RESET_B pulse width is the narrowest RESET_B low pulse, built from two ramps, after which Q, stored high, has crossed 50% within 1.1 RESET_B to Q reference delays and stays within 10% of 0 V to the window end. It is searched, from the same operating start, at every side state that the reset allows (CLK low and high, D low and high, each set after the loading edge), and the widest is written. RESET_B to Q clear is measured from RESET_B's 50% falling point after a clock pulse has stored Q high, at the same four side states, on the kit's 7 by 7 grid of RESET_B slew and load, and each table holds the slowest of the four.

Where doubling the relaxed skew moves a point's reference delay by 0.1 ps or more, the point is run again in a deck of its own at twice and then four times its relaxed skew, and it is given up, with the moves in its error, only when the last doubling still moves it that far (DR-29). A retried record names its first-pass deck and every run, and `kisetta transients` counts the transients of all of them.

### Seed tables

A search costs what its first bracket costs to narrow, because the Q level at the pushout time guides a secant step only within about 20 ps of the boundary. Each built cell therefore has a seed table beside its library, lib/tt/CELL.seeds, written by `kisetta seeds` from the results of an unseeded build (`make lib`). Its first line names the command and commit. It holds the passing end of every search of that build, in ps with four decimals, together with the cell, corner, both netlist views, every axis of the grid and one deck key for every deck that made a value.

| Record | Searches |
|---|---|
| knee, chosen view, each pulse arc, side state, pulse edge and grid pair | sa, ha, knee offset, and hs5 to hs100 and sh5 to sh100 at the kit's 9 pairs |
| knee, other view, the kit's 9 pairs | sa, ha |
| pulse, each pulsed pin, pulse, Q edge, side state and slew | pw |
| release, each kind, clock history and grid pair | skew |

A seeded search starts from a bracket of the seed plus and minus a half-width, and every value is still searched to 0.1 ps from fresh transients. An end that misses doubles the bracket toward the unseeded limit, as in any search, so a seed that is wrong costs transients and never moves a result.

| Seed | Half-width |
|---|---|
| the recorded value at the same grid pair | 0.3 ps, three times the resolution |
| a contour point at the same grid pair | 0.3 ps plus 0.1 ps times the contour's slope to its recorded neighbours, because the point is searched at an offset from a fresh asymptote that can lie a resolution away from the recorded one |
| an off-grid pair: bilinear interpolation of the records on the grid (a straight line between slews for a pulse width) | 9 ps, three times the largest interpolation error measured for one search in review (3.14 ps, S21-5 in doc/design_review.rst) |

The recorded passing end lies within 0.1 ps of the boundary, except where pass and fail interleave (at CLK 0.01 ns and D 1.5 ns the D rise hold asymptote passes at -499.173 and -499.414 ps and fails at -499.269 ps), so a seeded value can land up to about 0.25 ps from the recorded one there.

The deck key is the SHA-256 of a deck's text without its title and comment lines and with the PDK root written as $PDK_ROOT. The included netlist and model files are not part of it. Reading a table stops the run, with the file and the fix named, when the file is missing, a line does not parse, the cell, corner or views are others, an axis differs from the cell's grid, or the keys differ from those of the decks that the current code renders unseeded for the cell. `kisetta seeds` in turn refuses results whose cache keys are not those of the current unseeded decks, and a deck job without a record. A changed template or search setting therefore makes the table stale until `make lib` writes it again, while a changed netlist (a new extraction, or the planted fault master_d_nfet_length_doubled) keeps it current and its searches move from the seeds. The planted fault pushout_wrong_clock_edge changes a template, so its signoff command runs `kisetta knees --unseeded`.

## Results of the default sample

The figures below come from `python3 -m kisetta all`, `kisetta convergence`, `kisetta path` and `kisetta report` (through `make lib report`) on this machine, at commit d013b0b for the rows that later commits left unchanged, at commit cdb5be6 for the reading order and signoff, and from `kisetta all --unseeded` of dfxtp_1 at commit 8ed8434 (the added slews, with the committed dfrtp_4 and sdfxtp_1 libraries merged beside it), then `kisetta convergence`, `path` and `report` at commit 3a91fe7, for the off-grid rows, the pulse widths, the timed path and the grid's transients; reports/dfxtp_1_tt.md holds the full tables and the deck keys.

| Figure | Result | Bound |
|---|---|---|
| pooled median error of the CLK to Q delay and slew tables against the kit, extracted view | 5.6% (cell_rise 3.1%, cell_fall 3.8%, rise_transition 14.6%, fall_transition 4.5%) | 10% |
| the same, plain view | 23.9% (28.4%, 37.9%, 13.6%, 15.0%) | 25% |
| netlist view the library is written from | extracted | |
| worst off-grid knee against OpenSTA's reading of the library, 51 pairs | 2.66 ps (setup rise_constraint at CLK 1.125 ns, D 0.1375 ns) | 3 ps |
| the same at the pairs that the cell keeps | 1.10 ps (setup fall_constraint at CLK 0.175 ns, D 0.03 ns), 0.03 ps at CLK 1.25 ns, D 0.175 ns | 3 ps |
| worst off-grid pulse width against OpenSTA's reading of the library, 10 CLK slews | 1.56 ps (high pulse at CLK 1.25 ns) | 3 ps |
| written pulse widths at CLK 0.01 ns, high and low (kit 168.7 and 208.2 ps) | 162.02 and 235.21 ps; both pass in the direct runs and fail 1 ps short | |
| reading order beside the kit's library | Kisetta's setup, hold, recovery, removal and pulse widths in use with the kit's library read first, the kit's with it read second, no warning in either order (beside library) | |
| worst timed-path error, OpenSTA against ngspice | 3.2% (rise transition at the capture D pin) | 10% |
| constraint asymptotes against the kit, extracted view, per arc | setup rise 22.3%, setup fall 12.4%, hold rise 10.8%, hold fall 5.7% | reported against 25% |
| transients of the 10 by 9 constraint grid, both pulses | 9,135 in 24 decks; the 64 pairs of the constraint index take 6,994 in 16 of them (9,352 with the plain bisection of commit 029211b) | |
| transients of the off-grid knees, 51 pairs, searched from the seed table that the build wrote | 2,699 | |
| transients of the pulse widths, 11 CLK slews, high and low, both D edges | 544 in 4 decks, and 367 in 4 decks at the 10 off-grid slews, searched from the seed table that the build wrote | |
| `signoff run signoff/kisetta_tt.toml` at commit cdb5be6 | SIGNOFF PASS, with the four planted faults caught (fault checks 159 s); its pulse runs at CLK 0.01 ns found the cell working at 170.6 and 247.0 ps and disturbed at 113.4 and 164.6 ps (high, low) | |

signoff computes the kit median of the delay and slew tables on its own: 5.56% for dfxtp_1 alone at commit cdb5be6, the same as ours, and 4.18% over the three committed libraries in the clean-clone CI run of commit 2b63fce. It prints, unjudged, a median of our constraint tables against the kit's: 182% for dfxtp_1 alone at cdb5be6 and 110% over the three libraries at 2b63fce. That figure compares the knees that the library holds with the kit's values, which lie near our asymptotes; at slow data slews the knee lies up to 720 ps above them.

The written setup belongs to a first clock pulse that stays high 0.5 ns before the data pulse. A register clocked high for 5 ns needs up to 0.64 ps more setup (signoff/pending).

## Results of dfrtp_4

The figures below come from `kisetta all --unseeded` for dfrtp_4, with the committed dfxtp_1 and sdfxtp_1 libraries merged beside it, at commit cb04370 (every search of the grid, the reset histories and the kit's pairs) and again at commit 9137ac2 (the added RESET_B slew 0.875 ns and the off-grid check, every other deck read from the cache), then `kisetta report` at commit 9137ac2 on this machine; reports/dfrtp_4_tt.md holds the full tables and the deck keys. The off-grid searches of an unseeded build start from the seed table that the build has just written.

| Figure | Result | Bound |
|---|---|---|
| pooled median error of the six delay and slew tables against the kit (CLK to Q and RESET_B to Q clear, the clear tables the slowest of four side states), extracted view | 2.8% (clear cell_fall 0.9%, clear fall_transition 6.9%) | 10% |
| the same, plain view | 20.1% | 25% |
| netlist view the library is written from | extracted | |
| worst off-grid knee against OpenSTA's reading of the library, 40 pairs | 2.58 ps (setup rise_constraint at CLK 0.175 ns, D 0.1125 ns) | 3 ps |
| worst off-grid CLK pulse width, 10 slews | 2.03 ps (high pulse at CLK 0.2125 ns) | 3 ps |
| worst off-grid recovery or removal, 68 pairs, each the largest over four histories | 2.67 ps (recovery at CLK 0.625 ns, RESET_B 0.3125 ns) | 3 ps |
| worst off-grid RESET_B pulse width, 15 slews, the widest over four side states | 1.54 ps (at 0.53125 ns) | 3 ps |
| removal at CLK and RESET_B 0.5 ns: still, pulse, pulsing, shortest reset | 550.90, 467.66, 462.46, 547.40 ps (written before issue 22 from a start in reset: 545.02 ps) | |
| history that gives the written value, of 121 grid pairs | recovery: pulsing 118, pulse 2, still 1; removal: still 97, shortest 24 | |
| constraint asymptotes against the kit, extracted view, per arc | setup rise 18.9%, setup fall 9.2%, hold rise 20.3%, hold fall 5.8% | reported against 25% |
| recovery and removal against the kit, extracted view | 16.1% and 3.1% | reported against 25% |
| pulse widths at 0.01 ns: CLK high, CLK low, RESET_B low (kit) | 194.36, 234.28, 345.21 ps (197.25, 210.43, 321.38 ps) | |
| RESET_B to Q clear at 1.5 ns and 0.5 fF, CLK low and CLK high (D high) | 913.3 and 922.9 ps reference delays of the RESET_B pulse; CLK high is the slowest state at 36 of the 49 cell_fall entries | |
| transients: 8 by 11 constraint grid, 11 by 11 release grid (eight searches a pair), RESET_B pulses at four states, off-grid release pairs | 8,337 in 16 decks, 14,201 in 33 decks, 794 in 8 decks, 5,572 in 51 decks | |

Removal lies on the point where Q first stays cleared; the block rule reads Q only (review Q-4 in doc/design_review.rst). The plain view's recovery and removal at CLK 1.5 ns, RESET_B 0.01 ns still move by 0.100 ps after both doublings of the relaxed skew and stand on signoff/pending (kisetta:plain:release_relaxed_skew).

## Results of sdfxtp_1

The figures below come from `kisetta all --unseeded --cell sky130_fd_sc_hd__sdfxtp_1` with the committed dfxtp_1 and dfrtp_4 libraries merged beside it, at commit 2fe2a24 (the second round of added slews and the off-grid check of every written arc, the other decks read from the cache), and from `kisetta all --unseeded` of dfxtp_1 and sdfxtp_1 at commit f33faf6 (the plain view's kit pairs with the relaxed-skew retry, the library and the seed table), then `kisetta path --path scan`, `when-groups` and `report` at commit 9137ac2 on this machine; reports/sdfxtp_1_tt.md holds the full tables and the deck keys.

| Figure | Result | Bound |
|---|---|---|
| pooled median error of the four CLK to Q delay and slew tables against the kit, extracted view | 4.8% (rise_transition 14.3%) | 10% |
| the same, plain view | 24.8% | 25% |
| netlist view the library is written from | extracted | |
| worst off-grid knee against OpenSTA's reading of the library, 85 pairs, per written arc | D 2.42 ps, SCD 2.02 ps, SCE when !D&SCD 2.26 ps (setup rise_constraint at CLK 1.25 ns, pin 0.1375 ns), SCE when D&!SCD 2.97 ps (setup rise_constraint at CLK 1.25 ns, SCE 0.3125 ns) | 3 ps |
| worst off-grid CLK pulse width, 10 slews | 1.78 ps (low pulse at CLK 0.375 ns) | 3 ps |
| timed path from dfxtp_1 into SCD with SCE held high, OpenSTA against ngspice | 1.63% worst (transition of the rising data at CLK 0.05 ns) | 10% |
| constraint asymptotes against the kit, extracted view, setup rise, setup fall, hold rise, hold fall | D 34.3%, 4.9%, 17.0%, 8.1%; SCD 9.7%, 9.5%, 4.5%, 9.0%; SCE when D&!SCD 7.8%, 10.5%, 23.3%, 19.7%; SCE when !D&SCD 17.3%, 2.6%, 10.0%, 17.3% | reported against 25% |
| pulse widths at 0.01 ns: CLK high, CLK low (kit) | 160.50, 262.86 ps (167.6, 240.1 ps) | |
| transients: 10 by 12 constraint grid of four arcs at six side states, CLK pulses at two states, off-grid knees of the written arcs | 71,876 in 204 decks, 1,068 in 8 decks, 48,096 in 132 decks | |

The pin axis adds 0.2125 ns and the CLK axis 0.375 ns in a second round of added slews, each round searched in decks of its own so that the decks of the earlier grid kept their cache keys, because SCE when D&!SCD missed the off-grid bound by up to 4.22 ps on the first round's axes (setup rise_constraint at CLK 0.375 ns, SCE 0.2125 ns). It is written again. The kit writes its sdfxtp_1 groups without `when`, so each kit value is compared with the arc on the same pin: the kit's D groups with D when !SCE, its SCD groups with SCD when SCE, and its SCE groups with both SCE conditions. OpenSTA 3.1 applies each written group where the case analysis makes its `when` true (doc/when_groups.rst): with SCE held high it times SCD from the SCD group and drops the check on D, and with SCE held low the reverse. The report gives the groups that it applied to the merged library in each case.

## Search cost

`kisetta bench` runs one knee per deck, one deck at a time on one core, with both searches on the same brackets. The unseeded row covers the kit's 9 slew pairs of both D pulses. Each seeded row has 20 knees whose predictions of the two asymptotes and the knee are the unseeded secant results plus errors drawn from a normal distribution, each searched from the prediction plus and minus the row's half-width.

| Row | Error sigma | Half-width | Target median transients per knee |
|---|---|---|---|
| Unseeded | | | 32 |
| Seeded 25 ps | 25 ps | 50 ps | none, kept for comparison with the run at commit d013b0b |
| Seeded 1 ps | 1 ps | 3 ps | 16 |

Both seeded rows draw from PCG64 with seed 1, restarted for each row, so they seed the same 20 cases and the 1 ps errors are the 25 ps errors scaled by 1/25. `--seed-row SIGMA,HALF_WIDTH` (in ps, repeatable) replaces the two rows. A knee counts every transient of its job: the two references, the four windows above the knee, both ends of each search and the steps. The CPU seconds are those of the ngspice process less a model load of 6.66 CPU-s, the median of five loads that ranged from 5.64 to 8.90 CPU-s. The figures come from `taskset -c 7 python3 -m kisetta bench` at commit a10a018 (reports/bench_tt.md).

| Figure | Secant steps | Plain bisection | Target |
|---|---|---|---|
| median transients per unseeded knee (largest) | 47.5 (55) | 55 (58) | 32 |
| median transients per knee seeded with 25 ps errors (largest) | 33 (39) | 42 (44) | |
| median transients per knee seeded with 1 ps errors (largest) | 22 (27) | 30 (30) | 16 |
| median CPU-s per unseeded knee | 16.7 | 18.5 | |
| median CPU-s per knee seeded with 25 ps errors | 9.3 | 14.6 | |
| median CPU-s per knee seeded with 1 ps errors | 9.9 | 10.0 | |
| median CPU-s per transient, unseeded | 0.338 | 0.328 | |
| largest difference at the 9 pairs (asymptotes, knee setup and hold) | 0.089 ps | | 0.2 ps |
| largest difference over the 20 knees seeded with 25 ps errors | 0.241 ps (hold asymptote, D rise at CLK 0.01 ns, D 1.5 ns) | | 0.2 ps |
| largest difference over the 20 knees seeded with 1 ps errors | 0.103 ps (knee hold, D fall at CLK 1.5 ns, D 0.01 ns) | | 0.2 ps |

Both targets are missed and stand on signoff/pending. The figure at a bracket end that sits at a rail gives no more than a midpoint, and on this cell the figure changes from one rail to the other within 1 to 50 ps of skew, so an unseeded bracket of 2 to 6 ns is halved about ten times before the secant steps can work. A seeded knee has 12 fixed transients and needs at least two steps a search, 18 in all, so the seeded target of 16 cannot be met by this search rule. With 1 ps errors no search missed its start bracket, and the secant searches took 2 to 5 steps each. The plain bisection took 30 transients on every such knee, six halvings of each 6 ps bracket.

The medians, largest counts and agreement figures of the unseeded and 25 ps rows equal those of the run at commit d013b0b. The CPU figures are far noisier than the transient counts. The model load came to 6.66 CPU-s in this run against 9.35 CPU-s at d013b0b, its five runs spread over 3.3 CPU-s, and the two methods ran one after the other rather than interleaved. The difference in CPU-s per knee between the methods is therefore not resolved by either run.

At CLK 0.01 ns, D 1.5 ns the hold asymptote of the D rise pulse is not a single skew. In the deck logs of draw 4 of the 25 ps row a hold of -499.173 ps passes, -499.269 ps fails and -499.414 ps passes again, with figures within 0.005 half swings of zero, so pass and fail interleave within about 0.25 ps at that slow data edge and the two searches ended 0.241 ps apart. The bench therefore ends with "bench check failed". The 9 unseeded pairs agree within 0.089 ps and the 1 ps row within 0.103 ps. The case stands on signoff/pending.

## CI plan

The parts are those of the CI plan. The transients of the built parts were counted by `kisetta transients`, which `.ci/run` prints at its end, in the run of commit 3df7b84 below. The CPU-s per transient come from the bench decks of both methods in the run of `kisetta bench` at commit a10a018: their mean over the 9 kit pairs for the parts that span the grid (0.336 CPU-s) and their mean at CLK 0.5 ns, D 0.5 ns for the parts that run at the central grid point (0.293 CPU-s). Each deck adds that run's model load of 6.66 CPU-s. Projected minutes are the sum shared by the workers of the part. The parts not built yet take their knee counts from the CI plan and the plan's sample-knee figure of 10 transients, and their deck counts are assumptions, stated in the table.

| CI part | Built | Knees | Decks | Transients | CPU-s per transient | Projected minutes on 2 cores |
|---|---|---|---|---|---|---|
| default sample: constraint grid, other view's asymptotes, the diagonal and kept off-grid pairs, seeded | yes | 180 + 18 + 40 | 38 | 5,354 (counted in the run of 2b63fce; 4,101 + 218 + 1,035) | 0.336 | 17.1 |
| default sample: pulse widths on the grid and at the off-grid slews, seeded | yes | | 8 | 640 (counted in the run of 2b63fce; 273 + 367) | 0.336 | 2.2 |
| default sample: delay tables, direct pulse runs, the reading order, timed paths, `signoff run` with its faults | yes | | | | | in the measured time |
| dfrtp_4: both knees at CLK 1.5 ns and D 0.5 ns, recovery and removal after four reset histories at CLK 1.5 ns and RESET_B 0.5 ns, its CLK pulses and its RESET_B pulses at four side states there, two workers, seeded | yes | 2 | 13 | 139 (counted in the run of cea143f) | 0.293 | 1.1 |
| sdfxtp_1: the knees of its four written arcs at CLK 1.5 ns and pin 0.5 ns at every side state, its CLK pulses there at both states, two workers, seeded | yes | 12 | 20 | 269 (counted in the run of cea143f) | 0.293 | 1.8 |
| the three cells not built: one grid pair per constrained arc, unseeded | no | 12 | 12 (one an arc) | 570 (47.5 a knee) | 0.293 | 2.1 |
| mismatch: sensitivities of 24 devices at plus and minus 1 sigma and pools of 50, both pulses, both configurations | no | 392 | 49 (8 knees a deck) | 3,920 (10 a sample knee) | 0.293 | 12.3 |
| mismatch: device sigmas and the Id-Vg proof | no | | | not planned in transients yet | | 3.7, the rest of the plan's 16 minutes for the mismatch part |
| statistics: worst-of-N, the papers' figures, the findings list | no | | | no ngspice | | |

`.ci/run` in a fresh clone of commit 3df7b84, started with an empty cache and limited to 2 cores by `taskset -c 0,1` while the other six cores were idle, passed in 25 min 58 s: 1,470 tests in 3 min 49 s, the seeded rebuild of dfxtp_1 with 3 misses over its 762 searches (all three at contour points) and a median of 18 transients per grid knee, its library within 0.151 ps of the committed one, worst off-grid error 2.85 ps and 1.56 ps for the pulse widths, the dfrtp_4 and sdfxtp_1 reruns in agreement with their committed libraries, SIGNOFF PASS on the three libraries with the four faults caught in 148 s. A second clean-clone run, of commit d962157 (documents only after 3df7b84), passed in 27 min 18 s with the same figures and counts and the faults caught in 162 s. The same work before the seed tables took 47 min 20 s (commit 860f8cb, while cores 2 to 7 rebuilt dfrtp_4), and clean-clone runs of earlier commits took 41 min 51 s (ab18758), 36 min 10 s (d9d0423) and 29 min 45 s (aa5a8ae, the same work as d9d0423 with its documents), so the machine's own spread is several minutes.

After issue 22 (the reset histories and side states of dfrtp_4, the fourth written arc of sdfxtp_1, the relaxed-skew retry and about 300 more tests, among them one ngspice run of every release history), `.ci/run` in a fresh clone of commit cea143f on 2 cores passed in 32 min 9 s: 1,776 tests in 6 min 4 s, the seeded rebuild of dfxtp_1 with the same 3 misses and 18 transients per grid knee, worst off-grid errors 2.85 ps and 1.56 ps, the dfrtp_4 and sdfxtp_1 reruns in agreement with their rebuilt libraries, SIGNOFF PASS with the four faults caught in 175 s, 5,096 transients in all. After issue 23 (the beside library and its checks) a clean-clone run of commit 133d924 passed in 29 min 20 s with 1,840 tests in 6 min 58 s, the same transients, and the faults caught in 168 s. Adding the parts not yet built to the 25 min 58 s and 27 min 18 s (the three other cells, 2.1 minutes, and the mismatch part, 16 minutes) gives about 44 and 45 minutes, and to the 32 min 9 s of commit cea143f about 50 minutes, at the plan's 50 minutes on 2 cores with no margin for the spread between runs. After issue 31 (dfxtp_1's added slews: 90 grid pairs where there were 64, and 20 off-grid pairs where there were 13), a clean-clone run of commit 2b63fce on 2 cores passed in 24 min 39 s: 1,845 tests in 4 min 36 s, the seeded rebuild of dfxtp_1 with 3 misses over its searches and a median of 18 transients per grid knee, worst off-grid errors 2.54 ps and 1.56 ps, the dfrtp_4 and sdfxtp_1 reruns in agreement with their committed libraries, SIGNOFF PASS with the four faults caught in 117 s, 6,402 transients in all. The sample's projected minutes grew from 12.7 to 17.1, so the same machine state as the run of cea143f would give about 36.5 minutes, and the parts not built bring that to about 55 minutes, past the plan's 50 (signoff/pending); from the run of 2b63fce they bring it to about 43 minutes. Every off-grid pair of dfxtp_1 (51) would add about 5 projected minutes more, so CI checks the 20 diagonal and kept pairs and `make library` checks all 51. The mismatch figure rests on the plan's sample knee of 10 transients, which `kisetta bench` has not measured yet (its seeded knee with all 12 fixed transients took a median of 22).

## Layout

| Path | Contents |
|---|---|
| kisetta/ | the package |
| decks/ | SPICE deck templates |
| sta/ | Tcl and Verilog for the OpenSTA and Yosys checks |
| signoff/ | the signoff configuration and the pending list |
| lib/ | committed Liberty samples and seed tables, generated by `make lib` |
| reports/ | committed short reports and figures, generated by `make report` and `kisetta bench` |
| doc/ | the design review table |
| tests/ | unit tests, tests/cases (own inputs), tests/fixtures (outside files), tests/faults (planted faults) |
| build/ | run folders, cache, extracted netlists, results and built libraries (not committed) |
