Design review
=============

The plan was reviewed before any deck was written (DR-1 to DR-14), and the changes made while dfxtp_1 was built at tt were given to a reviewer who had no part in them (R-1 onwards). The review cases raised against the plan after it was written are I-1 and I-2. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it, or the pending row where its part is not built yet.

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The hold of a D rise pulse is set by its falling return edge, so filing it as hold rise_constraint takes the wrong value (dfxtp_1 at 0.5/0.5 ns: kit hold fall -0.141 ns, hold rise -0.060 ns).
     - high
     - A rising pulse fills setup rise_constraint and hold fall_constraint, a falling pulse the reverse (``flow.constraint_tables``, ``compare.CONSTRAINT_ARCS``, ``checks.WRITTEN``).
     - tests/test_flow.py (pulse mapping on a grid whose values all differ), tests/test_compare.py, tests/test_checks.py; the planted fault pulse_tables_swapped fails signoff's rebuilt check.
   * - DR-2
     - Block arcs (dlclkp_1 GATE fall, edfxtp_1 DE fall, dfrtp_4 removal) never see an output edge, so a capture rule never passes.
     - high
     - The block rule is part of the plan; only capture arcs exist on dfxtp_1.
     - Not built: kisetta:cell rows of dfrtp_4, edfxtp_1 and dlclkp_1 in signoff/pending.
   * - DR-3
     - special_nfet_01v8 mismatch draws toxe, vth0 and voff together, so vth0 alone understates its Vth spread.
     - high
     - Kit sigmas measured under tt_mm on 1,000 instances.
     - Not built: kisetta:configuration:kit_mismatch.
   * - DR-4
     - A fixed step count leaves a 2.52 ns hold bracket 0.154 ps wide and the point is rejected.
     - high
     - decks/bisect.inc takes ceil(log2(width / 0.05 ps)) steps, at most 18, checks both ends and shifts the bracket by its own width at most twice. Grid brackets start from a straight line through the two points before in the same row.
     - tests/test_contour.py runs the bisection in ngspice against known thresholds, with the step count, the cap and the shifts just inside and just past their reach.
   * - DR-5
     - One model load per Monte Carlo seed costs about 8,000 s for dfxtp_1.
     - medium
     - One deck per model and size with 1,000 instances.
     - Not built: kisetta:configuration:kit_mismatch.
   * - DR-6
     - ngspice moved an overlapping PWL return edge from 5.1 to 6.25 ns.
     - high
     - The data pulse is the sum of two ramp sources (vd1 and vd2 in decks/dff_constraint.sp), and a pulse of negative width is judged failing without a run.
     - tests/test_judge.py (two ramps 1 ns apart with 2.5 ns edges peak at 0.72 V and return to 0).
   * - DR-7
     - Judged 1 ns after the edge, a latch looked held but Q moved at 8.22 ns.
     - high
     - Every run lasts until the last input edge plus four reference delays, and Q must stay within 10% of its new rail from the first time it gets there (decks/judge_rise.inc, judge_fall.inc).
     - tests/test_judge.py (pushout just inside and just past 10%, an output lost 1.8 ns after capture, a dip to 85% and one to 95% of VDD, both senses).
   * - DR-8
     - A failed ``meas trig/targ`` prints an error at every failing bracket end while ngspice exits 0.
     - high
     - Pass and fail come from ``meas ... find ... at=`` and vector operations; no template expects a failing measurement, so any error line fails the run. Each transient must reach its stop time, and Q must start on its stored rail.
     - tests/test_ngspice.py (expected and unexpected failed measurements, ngspice's own texts, missing kisetta_done, non-zero exit).
   * - DR-9
     - The whole CI sample at 0.115 s a transient overran 60 minutes on 2 cores.
     - high
     - CI builds one cell and corner; sensitivities, pools and the other cells belong to ``make lib`` and ``make report``.
     - The README records the measured CI time.
   * - DR-10
     - Deck-changing faults rebuilt the whole CI sample inside signoff's fault copies.
     - high
     - Both deck faults are command entries that rerun the two knees at CLK 0.01 ns and D 0.01 ns with one worker (``kisetta knees``).
     - signoff/dfxtp_1_tt.toml; the recorded runs are in the closing section of this file.
   * - DR-11
     - On the kit's 3 by 3 index, D rise setup missed interpolation by 9 to 16 ps.
     - high
     - The constraint index is 0.01, 0.05, 0.1, 0.25, 0.5, 1.0 and 1.5 ns on both axes.
     - ``kisetta offgrid`` (5 pairs off the grid, 3 ps bound), run by CI.
   * - DR-12
     - A real 0.43 ps dip and a 0.31 ps step dependence failed a strict monotonic check.
     - high
     - The maximum step is fixed by ``kisetta convergence``; the rise rule was changed (R-2 below).
     - tests/test_contour.py; the convergence table in reports/dfxtp_1_tt.md.
   * - DR-13
     - A 1 ps sigma bound cannot tell a factor of 2 at 0.9 ps.
     - medium
     - Proof at the largest sigma, with the outlier stress configuration.
     - Not built: kisetta:proof:sigma_200_sample, kisetta:proof:sigma_placement.
   * - DR-14
     - The plain netlist is 37% fast on CLK to Q at 0.5 fF.
     - high
     - Both views are characterised and the library is written from the extracted view when it meets 10%.
     - ``kisetta compare``; medians of both views in reports/dfxtp_1_tt.md and the README.

Changes made while building dfxtp_1
-----------------------------------

REVIEW

Review cases against the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I-1
     - The off-grid bisection and the sigma proof run on dfxtp_1 only, so another cell whose constraint curves between grid points (dlxtp_1 against GATE falling, edfxtp_1's DE block arc) could miss 3 ps unseen.
     - high
     - ``make report`` must run the off-grid bisection on every constrained arc of every cell and the sigma proof on each cell, on the same bounds.
     - Not built: kisetta:proof:offgrid_all_cells (only dfxtp_1 exists, and its off-grid check runs in CI).
   * - I-2
     - At the largest outlier-stress sigma (slow data slew, about 25 ps) the plain standard deviation of 200 samples has a standard error near 1.25 ps, so a correct sigma misses the 1 ps bound on many seeds.
     - high
     - Compare the written sigma with the run's regression estimate (fitted sensitivities times the known device sigmas plus residual variance), and print the plain standard deviation beside it.
     - Not built: kisetta:proof:sigma_placement.
