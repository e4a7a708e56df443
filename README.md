# Kisetta

Kisetta characterises the setup-hold trade-off of the sky130_fd_sc_hd sequential cells from the kit's own transistor netlists. It traces the interdependent setup-hold contour of each constrained arc in ngspice, writes the knee of the contour as Liberty setup and hold tables that OpenSTA reads, and (in later work) measures how per-transistor Vth mismatch moves that knee and compares a resampled worst-of-N register margin with the analytic max-of-N.

The first cell, sky130_fd_sc_hd__dfxtp_1 at tt (1.80 V, 25 C), is built end to end. What is not built yet is listed, a row each, in signoff/pending.

## Commands

On a fresh machine, from the repository root:

| Purpose | Command |
|---|---|
| all set-up, then the main job on the default sample (dfxtp_1 at tt) | `make` |
| the tests: unit tests, the project's own checks and `signoff run` | `make test` |

`make` installs the Python packages (numpy, scipy, matplotlib, liberty-parser, pytest) and checks that the tools below are on PATH. It then writes build/lib/tt/sky130_fd_sc_hd__dfxtp_1.lib, the merged library build/lib/tt/kisetta_sky130_fd_sc_hd__tt.lib and the results under build/results/tt. `make lib` refreshes the committed sample in lib/, `make report` writes reports/dfxtp_1_tt.md, and `.ci/run` is what CI runs.

The stages can also be run one at a time with `python3 -m kisetta STAGE` (extract, delays, compare, constraints, lib, merge, check-lib, offgrid, path, knees, convergence, report, all); `--workers N` or KISETTA_WORKERS sets the number of ngspice processes, one thread each.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every measurement, one single-threaded session per deck |
| the sky130A PDK in $PDK_ROOT | cell netlists, libs.tech/combined/sky130.lib.spice, the tt Liberty header and tables, the LEF |
| `signoff` | the project's sign-off; also writes the extracted netlists (`signoff extract`) |
| OpenSTA (`sta`) | reads every Liberty file written, and gives the values used by the off-grid and timed-path checks |
| Yosys | maps a small registered design with every library written |
| Magic | used by `signoff extract` |

`signoff run signoff/dfxtp_1_tt.toml` judges the committed library against fresh ngspice runs. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending with its reason, and no release is cut while that list holds a row.

## Method

A deck is rendered from the templates in decks/ and runs in one ngspice session that loops over slew pairs and bisection steps in its .control section. Pass and fail are judged inside the deck from measurements that cannot fail. A point passes when the CLK to Q delay is at most 1.1 times the reference delay (10% pushout, declared in the library as violation_delay_degrade_pct) and Q stays within 10% of its new rail from capture until the last input edge plus four reference delays. Each bisection ends with a bracket of at most 0.1 ps. The maximum timestep is 5 ps, the largest step where halving it moved each knee by less than 0.3 ps in the convergence run recorded in the report.

The written setup and hold of each D pulse are the knee of its contour, bisected on the diagonal from the corner of the setup and hold asymptotes. A rising D pulse gives setup rise_constraint and hold fall_constraint, a falling pulse the reverse. The constraint tables use the kit's index (0.01, 0.5 and 1.5 ns) with 0.05, 0.1, 0.25 and 1.0 ns added on both axes. Full contours are traced at the kit's 9 slew pairs, and knees alone at the other 55.

## Results of the default sample

The figures below come from `python3 -m kisetta all`, `kisetta convergence`, `kisetta path` and `kisetta report` at commit 7239662 to 029211b on this machine (deck keys in reports/dfxtp_1_tt.md, which holds the full tables).

| Figure | Result | Bound |
|---|---|---|
| pooled median error of the CLK to Q delay and slew tables against the kit, extracted view | 5.6% (cell_rise 3.1%, cell_fall 3.8%, rise_transition 14.6%, fall_transition 4.5%) | 10% |
| the same, plain view | 23.9% (28.4%, 37.9%, 13.6%, 15.0%) | 25% |
| netlist view the library is written from | extracted | |
| worst off-grid knee against OpenSTA's reading of the library, 13 pairs | 2.81 ps (hold fall_constraint at CLK 0.625 ns, D 0.175 ns) | 3 ps |
| worst timed-path error, OpenSTA against ngspice | 3.2% (rise transition at the capture D pin) | 10% |
| constraint asymptotes against the kit, extracted view, per arc | setup rise 22.3%, setup fall 12.4%, hold rise 10.9%, hold fall 5.6% | reported against 25% |
| `signoff run signoff/dfxtp_1_tt.toml` | SIGNOFF PASS, with the three planted faults caught | |

signoff computes the kit median of the delay and slew tables on its own (5.56%, the same as ours) and prints, unjudged, a 182% median of our constraint tables against the kit's. That figure compares the knees that the library holds with the kit's values, which lie near our asymptotes; at slow data slews the knee lies up to 720 ps above them.

The written setup belongs to a first clock pulse that stays high 0.5 ns before the data pulse. A register clocked high for 5 ns needs up to 0.64 ps more setup (signoff/pending).

`.ci/run` in a fresh clone of commit 548d6e8, started with an empty cache and limited to 2 cores by `taskset -c 0,1`, passed in 30 min 51 s; signoff's fault checks took 192 s of that.

## Layout

| Path | Contents |
|---|---|
| kisetta/ | the package |
| decks/ | SPICE deck templates |
| sta/ | Tcl and Verilog for the OpenSTA and Yosys checks |
| signoff/ | the signoff configuration and the pending list |
| lib/ | committed Liberty samples, generated by `make lib` |
| reports/ | committed short reports and figures, generated by `make report` |
| doc/ | the design review table |
| tests/ | unit tests, tests/cases (own inputs), tests/fixtures (outside files), tests/faults (planted faults) |
| build/ | run folders, cache, extracted netlists, results and built libraries (not committed) |
