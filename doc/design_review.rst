Design review
=============

Findings DR-1 to DR-14 were raised against the plan before any deck was written. The changes made while dfxtp_1 was built at tt were given to reviewers who had no part in them, who tried to break them with worked cases (R-1 onwards). The review cases raised against the plan after it was written are I-1 and I-2. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it, or the pending row where its part is not built yet.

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
     - Both deck faults are command entries that rerun the knees of both pulses at CLK 0.01 ns / D 0.01 ns and CLK 1.5 ns / D 0.5 ns with one worker (``kisetta knees``).
     - signoff/dfxtp_1_tt.toml; the recorded runs are in the closing section of this file.
   * - DR-11
     - On the kit's 3 by 3 index, D rise setup missed interpolation by 9 to 16 ps.
     - high
     - The constraint index is 0.01, 0.05, 0.1, 0.25, 0.5, 0.75, 1.0 and 1.5 ns on both axes (0.75 ns from R-9).
     - ``kisetta offgrid`` (13 pairs off the grid, 3 ps bound), run by CI.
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

The changes C1 to C6 were given with the specification and the plan to a reviewer who had no part in them, who ran short ngspice decks of their own against them (R-1 to R-9). C7 and the first pulse's high time went to a second reviewer (R-10 to R-13). C1 as first built is shown with the fix that R-1 forced.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - After a first clock pulse 0.2 ns before the data, the extracted view's reference CLK to Q delay kept moving (271.43 to 271.98 ps for 0.5 to 8 ns after the pulse), so doubling the relaxed skew moved it by 0.155 ps, past the plan's 0.1 ps.
     - high
     - First built as an operating-point start with no clock pulse, which R-1 broke. Now the first pulse ends a fixed gap before the first input edge, so every run of a search sees the same history.
     - The relaxed-skew check in every search (``contour.arc_point``).
   * - R-1
     - The master feedback node a_561_413 floats while CLK is low. The operating point puts it at 1.80 V, a clock pulse leaves it at 1.09 V, so the D fall setup asymptote at 0.01/0.01 was 107.67 ps from the operating point and 113.69 ps after a pulse, 6 ps optimistic.
     - high
     - A first pulse with 16.7 ps edges, 0.5 ns high, ending 0.5 ns before the first input edge; the nodeset on the slave latch net makes it reload the stored value without a Q edge, and Q is checked just before the first data edge. The floating node's level also depends on how long that pulse stays high: the D fall setup asymptote at 0.01/0.01 was 113.50, 113.65, 113.86 and 114.01 ps after 0.3, 0.5, 1 and 2 ns high, so the written setup belongs to a 0.5 ns first high phase and the report states it.
     - The start table of ``kisetta convergence`` in reports/dfxtp_1_tt.md (gaps of 0.2 to 2 ns, high times of 0.3 to 2 ns).
   * - R-2
     - The start check compares Q with the pulsed pin's start level, which is wrong for edfxtp_1 DE rise when !D&Q and sdfxtp_1 SCE when D&!SCD, and blind on dlclkp_1, whose GCLK is low in both latch states. The other cells need their own storage nets (a_1108_47# on dfrtp_4, a_1349_413# on sdfxtp_1, a_791_264# on edfxtp_1).
     - medium
     - Each arc must carry its stored value, nodeset net and checked net.
     - Not built: the kisetta:cell rows of signoff/pending carry the rule.
   * - C2
     - At CLK 1.5 ns, D 0.01 ns, D rise, the hold needed grows with setup (122.7 ps at 43.8 ps setup, 129.5 ps relaxed), a 6.7 ps rise that the plan's 1 ps rule would stop the grid on.
     - high
     - Both rises are reported, and the error is a traced point that reaches more than 1 ps into the quadrant the knee promises (``contour.knee_excess``).
     - tests/test_contour.py (0.9 ps accepted, 1.1 ps rejected, in both skews).
   * - R-3
     - At C2's pair the knee is safe: no window above it failed for setups from 43.8 ps to 24 ns.
     - low
     - None needed.
     - The reviewer's run.
   * - R-4
     - At slow data slews the knee lies 245 to 699 ps from the asymptotes, so no traced point falls in its quadrant, and the 40 knee-only pairs trace no contour at all.
     - medium
     - Every knee is followed by four windows above it: 200 ps more setup, 200 ps more hold, and each skew relaxed; any failing window is an error. Windows between 200 ps and the relaxed skew are not run, so a failure there stays unseen.
     - tests/test_contour.py (each failing window, a missing one); the unseen band is named in the closing note.
   * - C3, R-5
     - One convergence pair may not speak for slow slews.
     - low
     - The convergence run traces 0.01/0.01 and 1.5/1.5 at 10, 5 and 2.5 ps, on the extracted view that the library is written from.
     - The convergence table in reports/dfxtp_1_tt.md.
   * - C4, R-6
     - The chosen view's 8 by 8 grid, the other view's asymptotes at the kit's 9 pairs and the off-grid pairs may leave too little of the 60 minutes once the sigma proofs are added.
     - medium
     - CI searches the other view's asymptotes only (no knee). The 2-core CI time is measured and recorded in the README; no ceiling on planned transients was added, because every search is already limited by its step and shift counts.
     - README.
   * - C5, R-7
     - The wrong-edge fault at CLK 0.01 ns moves the reference by 8.33 ps but the knees by about 0.8 ps, inside their tolerance, so only the reference comparison caught it.
     - medium
     - Both deck faults rerun the knees at 0.01/0.01 and at 1.5/0.5 ns, where the clock ramp start lies 1.25 ns before its 50% point.
     - signoff/dfxtp_1_tt.toml; the recorded fault runs below.
   * - R-8
     - The committed wrong-edge patch named vectors that C1 had removed, and with lib/ empty the knee command printed the expected text on a clean tree too.
     - medium
     - The patch was rewritten, the library is committed, and a missing library or a search error prints its own message; the fault entries match only "knee check failed".
     - The recorded fault runs below.
   * - C6, R-9
     - The off-grid pairs skipped CLK 0.1 to 0.25 and 0.5 to 1.0 ns. At CLK 0.01 ns the D rise knee setup at D 0.75 ns missed interpolation between 0.5 and 1.0 ns by 5.1 ps, and at D 0.01 ns the knee hold at CLK 0.75 ns by 3.1 ps.
     - high
     - 0.75 ns is added to both axes of the constraint index, and the check runs at the midpoint of every interval, paired on the diagonal and the anti-diagonal (13 pairs).
     - ``kisetta offgrid`` in CI; its table in reports/dfxtp_1_tt.md.

   * - C7
     - In the plain view at CLK 1.5 ns the reference delay creeps with the relaxed skew (D rise 286.73, 286.83, 286.94 ps at 3, 6 and 12 ns), so doubling it moved the reference by 0.102 ps at D 0.01 and 0.5 ns and stopped the run.
     - high
     - The other view, searched only for its asymptotes at the kit's 9 pairs, lists a point that fails its own checks as a miss with its message; the library view stays strict, and no library is written from a grid that lists a failure.
     - tests/test_compare.py (one miss, rise and fall misses in both orders, a point both measured and missed, every point missed); tests/test_flow.py (no library from a failed grid).
   * - R-10
     - The two missed plain points are the worst of their arcs (setup rise +88 ps, hold fall -97 ps when bisected directly), so the medians over the rest read 29.7% and 18.3% against 40.0% and 18.9% over all nine, and hold fall read as meeting 25%. The reviewer proposed a signed check that accepts a rise of up to 0.5 ps.
     - medium
     - An arc with a missed point now reads undecided, never met. The signed check was not adopted, because it would widen the plan's 0.1 ps bound for one sign; the two points stay listed misses.
     - tests/test_compare.py; the pending row kisetta:plain:relaxed_skew.
   * - R-11
     - The library view's margin is wide at tt (largest change 0.006 ps over the 128 points), but with the kit's tt models at 125 C the same pair drifts 0.055 ps, with ff models at 1.95 V and 125 C 0.079 ps, and 0.108 ps after a 5 ns first high phase, which would stop a strict library run.
     - high (next release)
     - None yet: tt at 25 C is the only corner built.
     - The kisetta:corner rows of signoff/pending carry the figures.
   * - R-12
     - A register in a design is clocked high for half a period. After 5, 10, 20 and 50 ns high the D fall setup at 0.01/0.01 is 114.29, 114.38, 114.47 and 114.56 ps against 113.65 ps after the bench's 0.5 ns, so the written setup is 0.64 ps optimistic for a 5 ns high phase (0.37 ps at 1.5/0.01, 0.60 ps at 0.01/1.5); holds did not move.
     - medium
     - Kept at 0.5 ns, stated in the report and the README. A 5 ns first high phase costs about 1,300 CPU-seconds more on the grid.
     - The pending row kisetta:contour:first_high_phase.
   * - R-13
     - The comparison-only mode had no tests, a miss that duplicated a measured point removed it silently, and nothing stopped a library from a grid that carried failures.
     - medium
     - All three are now errors or tested (see C7).
     - tests/test_compare.py, tests/test_flow.py.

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

Search cost, seeds and the CI plan
----------------------------------

Findings DR-15 to DR-19 were raised against the plan's changes to the search and the CI plan. Their fixes were then given, as built, with the specification and the plan to a reviewer who had no part in them, who ran the search template in ngspice on drawn figures with no device models (S-1 to S-6).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - A secant guess confined to the middle half of the bracket shrinks it at most fourfold a step, and near the root an accurate guess falls outside the middle half, so midpoints follow and the search costs what bisection costs.
     - high
     - decks/bisect.inc takes the regula falsi point (Illinois rule) anywhere at least 0.05 ps inside the bracket, placed 0.045 ps past the predicted root on the side of the farther end. A midpoint follows two steps that together failed to halve the bracket. The step cap is 48, three steps for each of the 16 halvings of the widest bracket (6 ns), and reaching it stops the run.
     - tests/test_contour.py runs the template in ngspice on drawn figures: an accurate guess closes the bracket in one more step, a root within 0.05 ps of an end is moved to 0.05 ps inside, figures flat on one side and a pure step on the widest bracket end below the cap, and a replay of the rule in Python matches every probe point. ``kisetta bench`` at commit d013b0b (reports/bench_tt.md): median 47.5 transients per unseeded knee against 55 for the plain bisection on the same brackets, and the 9 kit pairs of both pulses agree with the bisection within 0.089 ps; tests/test_agreement.py runs both searches at CLK 0.01 ns, D 0.01 ns in the plain view and holds them to 0.2 ps.
   * - DR-16
     - A bracket end at an empty data window had no transient and no figure, so a secant step there had nothing to interpolate, and the knee's offset-0 end at CLK 0.01, D 0.5 ns was empty too.
     - high
     - Every bracket end runs a transient. At an empty window stimulus.inc places the hold ramp on the setup ramp, so the two cancel and D holds its start level. The knee's failing limit is -(sa + ha)/2 where sa + ha is negative, else 0.
     - tests/test_deck.py (D held within 1 uV for an empty window, rise and fall, and departing at 1 ps of window; the knee limits evaluated in ngspice).
   * - DR-17
     - Seed brackets of a few ps that shift by their own width twice reach only 25 to 35 ps, against a knee spread of about 25 ps under outlier stress, so a 50-sample pool would stop on its first miss.
     - high
     - A seeded search starts at the prediction plus or minus a half-width that the caller gives (at least 0.05 ps). An end that misses becomes the other end and the bracket doubles toward the unseeded limit; a start bracket that crosses a limit is moved inside with its width kept; a limit that misses stops the run. Each job keeps its own asymptote searches.
     - tests/test_contour.py (misses once and twice at either end, in both directions, the clamp at a limit, a limit that misses); ``kisetta bench`` runs 20 seeded knees with errors drawn from a 25 ps normal distribution and a 50 ps half-width: median 33 transients against 42 for the bisection. One of them (D rise, CLK 0.01 ns, D 1.5 ns) put the hold asymptote 0.241 ps from the bisection's, past 0.2 ps, because pass and fail interleave within about 0.3 ps there (pending row kisetta:bench:seeded_agreement).
   * - DR-18
     - The CI plan projected from 0.36 CPU-s a transient came to about 82 minutes on 2 cores.
     - high
     - The README holds a table of CI's parts with their transients, the CPU-s per transient that ``kisetta bench`` measured at the slews each part runs, and the projected minutes, beside the measured CI time.
     - The README's CI plan table and measured CI time; the projection of about 75 minutes stands on signoff/pending as kisetta:ci:projection.
   * - DR-19
     - signoff's [[rebuilt]] entry named every committed tt library while CI rebuilds only dfxtp_1.
     - high
     - [[rebuilt]] names lib/tt/sky130_fd_sc_hd__dfxtp_1.lib alone, now that the configuration (signoff/kisetta_tt.toml) judges dfrtp_4's committed library too, which CI reruns at one grid pair of each constrained arc (``kisetta knees --all-arcs``). The sigma variants are not built yet.
     - tests/test_cells.py (``test_signoff_configuration_lists_the_cells_of_the_table``); ``make checks`` in CI; the sigma part stands on signoff/pending (kisetta:configuration rows).
   * - DR-20
     - The knee rerun compared every reference delay with the first rising_edge table at the CLK slew, and stopped at a CLK slew that the delay grid lacks.
     - medium
     - Each constrained arc of the table of cell facts (``kisetta.cells``) names the delay group, related pin and table that its reference delay is compared with; a rerun compares each reference with its own table (CLK to Q for the D pulses, the CLK pulses and recovery, RESET_B to Q clear for the RESET_B pulse). Between the table's slews the entry is read by linear interpolation along the slew axis at the first load, as OpenSTA reads it, and a slew outside the table fails the rerun (issue 22, item 3: the RESET_B pulse rerun at 0.5 ns used to print that it was not compared).
     - tests/test_checks.py (``test_reference_table_from_the_arc``, ``test_reference_delay_along_the_slew_axis``, ``test_reference_delay_outside_the_table_fails``, ``test_interpolated_reference_against_the_tolerance``, ``test_release_rerun_reference``, ``test_reset_pulse_rerun_and_its_reference``); the dfrtp_4 rerun of ``make checks``.
   * - DR-21
     - Where a condition leaves an input free, the written value is the larger over its levels, so a rerun that compares each level's value with the library fails on the smaller one.
     - medium
     - A pulse arc names the inputs that its condition leaves free (sdfxtp_1: SCD for D when !SCE, D for SCD when SCE). Each is searched low and high, ``flow.largest_over_states`` takes the larger setup and the larger hold per slew pair, and that is what the library holds, what the off-grid check compares and what ``kisetta knees`` compares with the committed library. Slew pairs searched at different states, or a value missing at one state, are refused. The sdfxtp_1 pulse widths of CLK take the larger over D's two states in the same way.
     - tests/test_pulse_arcs.py (``test_larger_setup_and_hold_in_both_orders``, ``test_pairs_searched_at_different_states_are_refused``, ``test_a_knee_missing_at_one_state_is_refused``, ``test_pulse_tables_take_the_larger_state_in_both_orders``); the sdfxtp_1 rerun of ``make checks``.
   * - S-1
     - The first commit of the new search left the tests of the old one in place: 48 of them failed and nothing tested the new rule.
     - high
     - The ngspice tests of the search were ported and the step rule, doubling, limits and cap were given tests of their own.
     - tests/test_contour.py, tests/test_deck.py, tests/test_flow.py.
   * - S-2
     - The targets of 32 transients per unseeded knee and 16 per seeded knee cannot be met by this rule. An end figure that sits at a rail gives no more than a midpoint, so a 2.7 to 6 ns bracket is halved until an end enters the figure's transition, which is 1 to 50 ps wide on the cell. A seeded knee has 12 fixed transients and at least two steps per search, 18 in all.
     - medium
     - None in the rule. The measured medians stand on signoff/pending with the figures of ``kisetta bench``.
     - ``kisetta bench`` at commit d013b0b; the pending rows kisetta:bench:unseeded_knee_transients and kisetta:bench:seeded_knee_transients.
   * - S-3
     - A failing point where Q passes half swing at the pushout time and then falls back has a positive figure, so every later step is a midpoint (14 to 17 steps on a drawn case against 9 to 13 without such points).
     - medium
     - A failing point whose level margin is zero or more takes the least of the three margins of the pass rule (level at the pushout time, highest level against 90%, tail against 90%). The reviewer's rule, the least margin at every point, was tried first in a probe of 10 unseeded knees at five slew pairs of the cell, whose decks were not kept, and cost 64 to 81 transients a knee against 33 to 54, because a passing point's tail margin sits near zero at slow clock edges and pulls every secant guess onto the passing end.
     - tests/test_judge.py (figure of a passing output, of a late loss, of an output that never reaches 90%, both senses).
   * - S-4
     - A seeded bracket lying wholly past a limit stopped the deck with "bracket starts empty", losing every sample of that deck (a knee seed of -8 ps plus or minus 5 ps at CLK 1.5, D 0.01 ns).
     - medium
     - The start bracket is moved inside the limit with its width kept, and the doubling goes on from there.
     - tests/test_contour.py (a start bracket wholly past either limit, and one wider than both).
   * - S-5
     - ``echo`` prints six significant digits, so a converged 0.0999 ps bracket straddling 1 ns read as 0.105 ps and was rejected.
     - low
     - Each search prints the width computed in the deck, and kisetta.contour checks that width and the printed ends less half a unit of each end's sixth digit.
     - tests/test_contour.py (brackets straddling 100 ps and 1 ns, ends near 100 ps just inside and just past the rounding, ends near 1 ns 0.1099 ps apart refused).
   * - T-1
     - The template never reset the figure before a point, so a judge that set none ran on with the previous point's figure (11 midpoints and a result on a drawn case).
     - medium
     - evaluate.inc sets the figure out of range before the judge, so a judge without a figure stops the search.
     - tests/test_contour.py, tests/test_deck.py.
   * - T-2
     - The width against which two secant steps are judged was taken before any miss, so after a doubling the first two steps were judged against the narrower start (10 ps bracket, a third secant step at 159.85 ps where a midpoint at 154.95 ps was due).
     - low
     - The width is taken when the search enters its step phase.
     - tests/test_contour.py (the replay of the rule after a miss).
   * - T-3
     - Rendering a deck twice listed every search twice on its jobs.
     - low
     - Each job's list of searches is cleared when it is rendered.
     - tests/test_deck.py.
   * - S-6
     - The 16 misses reach the widest bracket only from a start of 0.1 ps; a half-width of 0.005 ps stopped after 17 misses short of the root.
     - low
     - A half-width below 0.05 ps is refused when the deck is written.
     - tests/test_deck.py (0.049 ps refused, 0.05 ps accepted).

The built search, its documents and the bench record were then given to a second reviewer who had no part in them, who checked the written figures against the bench record and the deck logs and ran the template on drawn figures (V-1 to V-6). No input was found on which the final step rule fails.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V-1
     - The README's CI plan was committed with a placeholder for the measured CI time, and the earlier measurement had been removed with the old figures, so DR-9 and DR-18 cited a time that the README no longer held.
     - high
     - ``.ci/run`` was run on a fresh clone under ``taskset -c 0,1`` and its time recorded.
     - The README's CI plan section.
   * - V-2
     - The projection charged no model load to the parts not built, counted 20 decks where 24 ran, left out the 56 transients of the two failed plain jobs, and so came to 64 minutes where its own rule gives more; at 16 transients a seeded knee the plan still does not fit.
     - medium
     - Every part carries its deck count (assumed counts are stated), a 9.35 CPU-s load a deck, and every transient that ran.
     - The README's CI plan table; kisetta:ci:projection.
   * - V-3
     - The bench's CPU figures are noisy: three decks of the same work took 14.4 to 21.0 CPU-s, the model loads spread over 2.4 CPU-s, and the methods ran in blocks. The README's claim that the secant's points near the root cost more per transient was not supported (time points per transient agree within 1.4%), and the projection's 0.333 CPU-s at 0.5/0.5 came from two decks where all ten give 0.297.
     - medium
     - The claim was removed; the README states the noise, and the per-transient costs are taken over every bench deck at each pair. Interleaving the methods and repeating decks is not built.
     - The README's Search cost section.
   * - V-4
     - The README laid the 0.241 ps disagreement on the convergence run, which moved the knees by at most 0.18 ps and has no run at CLK 0.01, D 1.5 ns.
     - low
     - The README cites the deck logs of the seeded draw (pass at -499.173 ps, fail at -499.269 ps, pass at -499.414 ps).
     - The README's Search cost section; kisetta:bench:seeded_agreement.
   * - V-5
     - The width check allowed 1e-5 of the larger end, up to ten units of the sixth printed digit, so printed ends near 999 ps 0.1099 ps apart were accepted.
     - low
     - Half a unit of each end's own sixth digit is allowed (S-5 above).
     - tests/test_contour.py.
   * - V-6
     - The trial behind S-3's 64 to 81 transients left no record.
     - low
     - S-3 says that the probe's decks were not kept.
     - This table.

Pulse width and the reading order
---------------------------------

The pulse width definition, its Liberty group and the use beside the kit's library were given, with the specification and the plan, to a reviewer who had no part in them (P-1 to P-12). The reviewer ran OpenSTA 3.1 on altered copies of the dfxtp_1 library in both reading orders and ngspice on the pulse decks of the working tree (138 transients), and reasoned the cases of cells that have no decks yet (P-2, P-3, P-4). P-1 to P-3 and P-5 became DR-22 to DR-24 of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or decision
     - Covered by
   * - P-1
     - OpenSTA pairs timing groups by pin, related pin, timing type, ``when``, ``sdf_cond`` and the set of tables, and warns in both orders otherwise. A dfxtp_1 setup group given a ``when`` drew four warnings 1111 in each order and left the kit's setup (0.083787 ns at CLK 0.5, D 0.5 ns) in use with the kit read first. The kit's sdfxtp_1, edfxtp_1 and dfrtp_4 groups have no ``when``.
     - high
     - The pairing rule is in the plan (Use beside the kit's library, DR-22). dfxtp_1 has no ``when``, and its groups pair with the kit's. For the cells whose plan writes a ``when`` the kit lacks, the cell's issue decides.
     - tests/test_beside.py and ``kisetta beside`` on dfxtp_1; since issue 23 on every cell of the beside library (DR-30).
   * - P-2
     - The definition covered flip-flop CLK pulses only: dfrtp_4's RESET_B low pulse, dlxtp_1's GATE high pulse and dlclkp_1's CLK low pulse had no judged edge, delay or data.
     - high
     - The plan gives every pulsed pin of the six cells its pulse, judged edge, delay and data, and only the pulses that the kit writes are searched (Pulse widths, DR-23).
     - Only dfxtp_1 is built; the kisetta:cell rows of signoff/pending name the pulses of the other cells.
   * - P-3
     - On dlxtp_1 a capture delay from D includes the 1 ns relaxed skew, so a 10% pushout lets GATE to Q move by about 127 ps.
     - medium
     - The pushout applies to the delay from the pulsed pin's judged edge (Pulse widths).
     - Not built (kisetta:cell:sky130_fd_sc_hd__dlxtp_1).
   * - P-4
     - Side inputs were not named: with DE low edfxtp_1 never captures, with SCE high sdfxtp_1 ignores D, and dfrtp_4 needs RESET_B high.
     - medium
     - Side inputs sit at the levels that let the cell capture, and the larger width over allowed states is written (Pulse widths).
     - Not built (the kisetta:cell rows).
   * - P-5
     - Interpolating the 8-point index at CLK 0.175 ns gave a high pulse 9.04 ps and a low pulse 7.87 ps wider than the direct search, against the 3 ps off-grid bound, and no check looked there.
     - medium
     - The pulse index adds 0.125, 0.15 and 0.175 ns. With 0.175 ns alone added, 0.1375 ns still missed by 3.98 ps, so two more points were added. The off-grid check runs pulse widths at the midpoint of every interval and reads the written ones through OpenSTA (DR-24).
     - ``kisetta offgrid`` in CI (figures in reports/dfxtp_1_tt.md), tests/test_pulse_sta.py.
   * - P-6
     - At CLK 1.5 ns the high pulse is 1.409 ns against a 2.5 ns full ramp, a runt peaking at 56% of VDD, where the kit writes the full ramp.
     - medium
     - Not adopted. The width of the two-ramp pulse is what the plan defines and the cell captures at it within the pushout, as signoff's pulse run at CLK 0.01 ns and the direct runs confirm there. The report gives each width's peak share of the swing beside the kit's value and the full ramp.
     - reports/dfxtp_1_tt.md, section Pulse width.
   * - P-7
     - A cell without a group that the kit's cell has draws warning 1111 in both orders, and OpenSTA keeps the earlier library's group, so the order with Kisetta read first was not silent either.
     - medium
     - The reading-order test requires no warning in either order.
     - tests/test_beside.py (``test_decision_fails_on_warnings_in_either_order``, the library with the group taken out).
   * - P-8
     - The change said Q must reach its new rail within (1 + p) references, which at CLK 0.01 ns shrinks the pushout to 3.7%.
     - low
     - The capture rule bounds Q's 50% crossing, as built; the plan's wording follows it.
     - The judges of decks/ and ``kisetta.pulsecheck.judge`` (tests/test_pulsecheck.py).
   * - P-9
     - violation_delay_degrade_pct written as the kit writes it would misstate another pushout.
     - low
     - Already so: it is written from the run's pushout, and the flow refuses pulse results of another pushout.
     - ``flow.cell_results``.
   * - P-10
     - Doubling the width alone does not move the high pulse's reference delay (0.000 ps at all 16 points), since Q settles before the falling edge.
     - low
     - The doubled reference run lengthens the width, the data's lead and the clock phase before the pulse together.
     - ``PulseDeck`` (tests/test_pulse.py).
   * - P-11
     - No kit file is named per corner, and the kit ships no hd Liberty at 125 C.
     - low
     - The test runs at tt; each corner names its kit file when built, and 125 C has no such test.
     - The kisetta:corner rows of signoff/pending.
   * - P-12
     - The CI plan did not count the pulse searches (418 transients at the time).
     - low
     - The README's CI plan table counts the pulse grid, the off-grid pulse widths and the direct runs.
     - README, CI plan.

dfrtp_4 and the table of cell facts
-----------------------------------

The table of cell facts, dfrtp_4's recovery and removal searches, its RESET_B pulse width, the clear arc and side inputs of the delay deck, the library results of a cell, the off-grid check of every arc and the reruns against the committed library were given, as built, with the plan to a reviewer who had no part in them (Q-1 to Q-8). The reviewer ran release and reset pulse decks of dfrtp_4 in ngspice (about 5 CPU-minutes), hand-written probes of removal, the master latch and both side states of the RESET_B pulse and the clear arc, and three OpenSTA scripts. The recovery and removal signs against OpenSTA, the removal window, the judged edge of the RESET_B pulse, the clear arc's thresholds and axes and the side inputs of the delay, constraint, pulse, release and direct decks were found sound by those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or decision
     - Covered by
   * - Q-1
     - dfrtp_4's D setup_rising and hold_rising carry ``when`` and ``sdf_cond`` "RESET_B", as the plan and the issue ask, and the kit's groups carry neither. Written from made-up results and read beside the kit's library at CLK and D 0.5 ns, OpenSTA printed warning 1111 eight times in each order and with the kit read first took the setup from the kit (0.089891 ns) and the recovery from Kisetta (0.273744 ns).
     - high
     - Changed after B-1 below: dfrtp_4's setup and hold are written without ``when``, and the reading-order check runs on dfrtp_4.
     - See B-1.
   * - Q-2
     - The RESET_B low pulse width had no direct run: a swapped or misread RESET_B table passed every check but the off-grid one.
     - medium
     - ``kisetta pulse-check`` reads the RESET_B fall_constraint at 0.01 ns and runs it in a deck of plain corners: it must clear Q at the written width and fail 1 ps short.
     - tests/test_pulsecheck.py (``test_plan_puts_the_reset_pulse_on_the_falling_output``, ``test_verdict_of_the_reset_pulse``); ``make library``.
   * - Q-3
     - The RESET_B pulse and the clear arc are run with CLK low and D high only. With CLK high the pulse boundary at 0.01 ns lay between 320 and 330 ps (written 345.2 ps), and the clear delay at 1.5 ns and 0.5 fF was 923.3 ps against 913.3 ps, with a fall_transition of 65.2 ps against 83.3 ps.
     - low
     - Not built: the other side state of each is not searched, so the written widths are the larger only at the points the reviewer ran, and the clear tables are those of CLK low.
     - signoff/pending kisetta:dfrtp_4:side_states.
   * - Q-4
     - Under the block rule, removal lies on the master latch's metastable point: at CLK and RESET_B 0.01 ns the outcome flipped between 212.26 and 212.27 ps, and the master net stayed between 0.76 and 0.955 V from 250 to 500 ps after CLK at the written 212.329 ps, clearing only after 753 ps. The kit writes 301.1 ps. A clause that the stored net clears within 1.1 references would move removal by less than 8 ps.
     - low
     - Not changed: the plan's block rule judges Q, which stayed below 5.5 mV out to 20 ns at passing points in the reviewer's runs. The report states that removal is the point where Q first stays cleared.
     - reports/dfrtp_4_tt.md, section Recovery and removal.
   * - Q-5
     - The convergence, bench and timed-path decks drive no side inputs, yet accepted dfrtp_4, whose RESET_B net would float.
     - low
     - Those runs refuse a cell whose arcs hold side inputs.
     - tests/test_flow.py (``test_runs_of_dfxtp_1_alone_refuse_a_cell_with_side_inputs``).
   * - Q-6
     - The release deck's start check read Q while RESET_B was low, where Q is 0 whatever the latches hold.
     - low
     - The check reads the stored-value net a_1108_47, which must be within 10% of 0 V before the release.
     - tests/test_release.py (``test_q_outside_the_cleared_band_stops_the_deck``).
   * - Q-7
     - The RESET_B pulse table gave the full ramp but not the peak share of a runt.
     - low
     - The share is printed beside each width.
     - reports/dfrtp_4_tt.md.
   * - Q-8
     - ``make test`` cannot pass until lib/tt/sky130_fd_sc_hd__dfrtp_4.lib is committed.
     - low
     - The library is committed with the branch that builds it.
     - tests/test_cells.py (``test_signoff_configuration_lists_the_cells_of_the_table``).

Per-cell axes and the reading order of dfrtp_4
-----------------------------------------------

The per-cell D slews, the reading of the RESET_B pulse for the off-grid check and the reading-order check of dfrtp_4 were given with the plan to a second reviewer who had no part in them (B-1 to B-6). The reviewer ran OpenSTA beside the kit's library in both orders with and without ``when``, OpenSTA with RESET_B declared a clock, and ngspice knees and RESET_B pulses at off-grid slews (283 CPU-s), and reasoned the corner case B-5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or decision
     - Covered by
   * - B-1
     - With ``when`` on dfrtp_4's setup and hold, read beside the kit's library at CLK 0.5 ns and D 1.5 ns with the kit first, OpenSTA printed warning 1111 eight times and kept the kit's setup rise (0.153774 ns, not Kisetta's 0.874713 ns) and hold fall, while it took Kisetta's recovery, removal and RESET_B width: the cell was timed from two libraries, with its setup 721 ps optimistic. The specification asks for ``when`` on the scan and enable cells only.
     - high
     - dfrtp_4's setup and hold are written without ``when`` and ``sdf_cond``, as the kit writes them, and measured with RESET_B high. This departs from the issue's item that asked for ``when "RESET_B"``; the reason is this case. The reading-order check ran on dfrtp_4 with sta/regs_clear.v; since issue 23 it runs on every cell of the beside library with sta/beside.v.
     - tests/test_beside.py; ``kisetta beside`` in ``make library`` (README, section Reading Kisetta's library beside the kit's).
   * - B-2
     - The RESET_B low pulse bends between 0.25 and 0.75 ns, where it grows narrower than its full ramp: on the pulse index the direct search at 0.625 ns gave 890.50 ps against 896.37 ps on the straight line, 5.86 ps past the off-grid bound.
     - high
     - The RESET_B pulse table has its own index with 0.375, 0.625 and 1.25 ns added, and its off-grid slews are the midpoints of that index.
     - ``kisetta offgrid`` (reports/dfrtp_4_tt.md).
   * - B-3
     - On the 8 by 11 axes the diagonal pairing met D 0.1625 and 0.2125 ns only at CLK 0.375 ns, where the hold dip deepens with the CLK slew (7.66 ps below the old straight line at CLK 1.5 ns, D 0.175 ns).
     - medium
     - Every D midpoint next to an added slew is met at every CLK midpoint (40 pairs for dfrtp_4), and the test requires two partners for every midpoint but the one where the diagonals cross.
     - tests/test_checks.py (``test_intervals_next_to_added_slews_meet_every_clock_midpoint``).
   * - B-4
     - The RESET_B pulse check read the written table in Python on the premise that OpenSTA checks pulse widths on clocks only, while declaring RESET_B a clock made OpenSTA report it, matching the straight line within 1 fs at all ten slews.
     - medium
     - The RESET_B pulse is read through OpenSTA with the pin declared a clock, as the CLK pulse is; the Python reading is gone.
     - tests/test_pulse_sta.py; ``kisetta offgrid``.
   * - B-5
     - The added slews were chosen at tt; at ss and -40 C, where setup roughly doubles, the bend would move toward 0.19 ns and the dip into 0.25 to 0.5 ns, where (1.5, 0.375) already lies at +2.73 ps at tt.
     - medium
     - Not built: only tt exists. Each corner's added slews are to be chosen from its own off-grid check when it is built.
     - signoff/pending kisetta:corner rows.
   * - B-6
     - The off-grid pairs came from the table of cell facts, not from the written library, so a library of other axes was checked at points that were not its midpoints.
     - low
     - The check refuses a library whose setup_rising axes are not the cell's grid.
     - ``kisetta offgrid``.
   * - AX-1
     - dfxtp_1's knee bends between its CLK slews 1.0 and 1.5 ns: off-grid error 5.58 ps at CLK 1.25, D 0.175 ns.
     - high
     - Added D 0.175, CLK 0.175 and 1.25 ns; bends met at every midpoint.
     - tests/test_checks.py; ``make library``.

Signoff's removal run of dfrtp_4
--------------------------------

The first ``signoff run`` of the library with both cells failed one arcs item (G-1). Its decks were not all kept, so the history was found by running the same pair in a deck of the project's own with the clock held low from the operating point.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or decision
     - Covered by
   * - G-1
     - signoff's removal run of dfrtp_4 at CLK 0.375 ns, RESET_B 0.5 ns found the cell still capturing at 469.9 ps, 5% past the written 447.5 ps, where the project's deck had run one CLK pulse during the reset and signoff starts from the operating point with the clock low.
     - high
     - Recovery is searched after both histories and the larger written; removal after the still clock (DR-26).
     - ``signoff run`` after ``make lib report``.

The release and RESET_B pulse axes of dfrtp_4
---------------------------------------------

The added recovery, removal and RESET_B pulse slews were given with the plan to a reviewer who had no part in them (C-1 to C-6), who compared OpenSTA's readings of the library with bilinear interpolation of the grid at all 136 off-grid rows and ran two release decks (about 127 CPU-s).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or decision
     - Covered by
   * - C-1
     - The off-grid check could not see the slews it added: a RESET_B pulse table without 0.5625 ns passed it (worst 2.63 ps at 0.59375 ns) though 4.81 ps off at 0.5625 ns, and a removal table on the old axes passed (2.88 ps) though 3.40 ps optimistic at 0.375/0.375, because only the recovery axes were compared with the cell's grid.
     - medium
     - Every constraint and pulse axis of the library is compared with the cell's grids before the off-grid searches.
     - tests/test_checks.py (``test_axes_against_cell``); ``kisetta offgrid``.
   * - C-2
     - The CI rerun at CLK 1.5 ns, RESET_B 0.5 ns reads only points common to the old and new axes, so a dfrtp_4 library on the old axes would pass CI.
     - medium
     - The rerun compares the library's axes with the cell's grids first.
     - ``kisetta knees --all-arcs`` in ``make checks``.
   * - C-3
     - The check points beside the added slews lie close to the probes that placed them, so the check there adds little independent evidence (the largest error, recovery 2.74 ps at CLK 0.625 ns, RESET_B 0.1375 ns, is 91% of the bound).
     - low
     - Not changed.
     - This table.
   * - C-4
     - The rule of meeting every midpoint of the other axis applied to added D and RESET_B slews only, so 20 of 24 pairs of the CLK midpoints beside added CLK slews were never met; direct runs at three of them gave 1.96, 2.08 and 2.46 ps.
     - low
     - Not changed.
     - signoff/pending kisetta:dfrtp_4:release_offgrid_clock_rows.
   * - C-5
     - Past 1.5 ns OpenSTA extrapolates: at CLK 2.0 ns, RESET_B 0.5 ns the recovery read from the library was 10.35 ps optimistic.
     - low
     - Built in issue 23: every input pin carries the kit's max_transition of 1.5 ns, so OpenSTA reports a violation where a slew passes the table's end instead of reading an extrapolated value unflagged (DR-34).
     - DR-34 under The beside library and input slew limits.
   * - C-6
     - The stated cause of the RESET_B pulse bend was misplaced: the pulse equals its full ramp near 0.41 ns, where the slope is smooth, and the step from 0.94 to 1.09 lies near 0.565 ns.
     - low
     - The plan's Grids and the table's comment were reworded.
     - The plan, section Grids.

The clock during the reset
--------------------------

The change of start histories was given with the plan to a reviewer who had no part in it (D-1 to D-6), who ran three release decks of dfrtp_4 with the sources rewritten for each history.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix or decision
     - Covered by
   * - D-1
     - The committed library and report held the pulse-start removal (447.5 ps at CLK 0.375 ns, RESET_B 0.5 ns), below signoff's 469.9 ps.
     - high
     - Rebuilt by ``make lib report`` with the still-clock removal.
     - lib/tt/sky130_fd_sc_hd__dfrtp_4.lib, ``signoff run``.
   * - D-2
     - A RESET_B assertion edge 0.6 ns before the window, with CLK low, pulled the master's stack node to -0.14 V and gave removal 12.9 ps (0.01/0.01) and 13.0 ps (0.375/0.5) above the still start; the node recovers over tens of microseconds.
     - medium
     - Built in issue 22: the shortest reset, placed by DR-31 (Reset histories and side states, below).
     - DR-28 and DR-31 below.
   * - D-3
     - Four CLK pulses during the reset gave recovery 1.38 and 0.49 ps above one pulse.
     - low
     - Built in issue 22: the pulsing history (DR-35 below).
     - DR-35 below.
   * - D-4
     - Borrowing the pulse-start reference for the still-start removal: the references of six histories agreed within 0.008 ps, and the master had settled at the window end.
     - none
     - No change.
     - This table.
   * - D-5
     - D low during the reset, or CLK high at the assertion: no larger value (the first run, the second reasoned).
     - none
     - No change.
     - This table.
   * - D-6
     - The kit's recovery (-217.7 ps) and removal (301.1 ps) at 0.01/0.01 lie beyond every history tried, in the direction of the assertion edge (inferred only).
     - low
     - Not changed.
     - This table.

Fault runs
----------

Each planted fault was first run once by ``signoff run signoff/dfxtp_1_tt.toml`` at commit 6a57605 before it was relied on. After the search change all three were run again by the same command at commit d013b0b against the library rebuilt with the secant search, and each still failed its check; the figures below are from that second run. The library values are those of lib/tt/sky130_fd_sc_hd__dfxtp_1.lib. pulse_width_sense_swapped came with the pulse widths; it was first applied with ``patch -p1`` in a copy of the working tree that became commit 4c687f6, followed by the fault's build and command, and the figures below are from that run; ``signoff run`` at commit cdb5be6 then found all four faults caught (fault checks 159 s).

.. list-table::
   :header-rows: 1
   :widths: 22 52 26

   * - Fault
     - What moved
     - Bound passed
   * - pulse_tables_swapped
     - The rebuilt library holds setup rise_constraint 0.1644 ns and setup fall_constraint 0.1054 ns at CLK 0.01 ns / D 0.01 ns, the committed one the reverse; the hold tables swap likewise (0.0192 and -0.0014 ns).
     - rebuilt (1% or 0.5 ps)
   * - pushout_wrong_clock_edge
     - Reference delay of the D rise pulse 280.50 ps against cell_rise 271.45 ps at CLK 0.01 ns, and 1744.27 ps against 493.99 ps at CLK 1.5 ns; D rise hold at CLK 1.5 ns / D 0.5 ns 121.88 ps against 134.61 ps.
     - reference against the CLK to Q table, and the knees (1% or 0.5 ps)
   * - master_d_nfet_length_doubled
     - D rise setup 128.95 ps against 105.41 ps at CLK 0.01 ns / D 0.01 ns, and 313.99 ps against 298.13 ps at CLK 1.5 ns / D 0.5 ns; D fall hold 8.53 ps against 19.23 ps.
     - the knees (1% or 0.5 ps)
   * - pulse_width_sense_swapped
     - Rebuilt in a copy of the working tree that became commit 4c687f6: the library's high pulse (rise_constraint) holds 235.21 ps and its low pulse 162.02 ps at CLK 0.01 ns. In the direct runs the high pulse still passed 1 ps short of 235.21 ps for both D edges, and the low pulse failed at 162.02 ps for both (Q never captured).
     - the direct pulse runs (``make pulse-check``); the rebuilt check fails too

Since the seed tables, ``kisetta knees`` starts from the committed table unless given ``--unseeded``. master_d_nfet_length_doubled changes only the netlist, so its command runs seeded: in the copies that tests/test_seeded_search.py builds at commit 9f55714, the seeded D rise knee at CLK and D 0.01 ns missed its first bracket five times in the setup asymptote and ended at a knee setup of 128.90 ps (unseeded 128.95 ps) against 105.40 ps in the table, within 0.07 ps of the unseeded search on every figure of both pulses. pushout_wrong_clock_edge changes decks/stimulus.inc, which makes the table stale, so its command runs ``kisetta knees --unseeded``. ``signoff run`` in the clean-clone CI run of commit 3df7b84 found all four faults caught (fault checks 148 s).

The scan flip-flop
------------------

The pulse arcs of any pin, the side states of D and SCD, the ``when`` and ``sdf_cond`` strings of sdfxtp_1, its CLK pulse widths and CLK to Q tables at one side state, the off-grid check with the added pin slews and the scan chain that Yosys links were given, with the specification and the plan, to a reviewer who had no part in them (K-1 to K-5). The reviewer ran ngspice probes on the extracted view at tt (about 1,200 CPU-s), OpenSTA on the library then committed (an 8 by 8 grid) and Yosys, and read the built results. The library with the added slews was not built when the review was made.

.. list-table::
   :header-rows: 1
   :widths: 5 43 7 30 15

   * - ID
     - Failing case
     - Severity
     - Fix or decision
     - Probe (probes/ of the review branch, not committed to main)
   * - K-1
     - The CLK axis misses the 3 ps off-grid bound at fast pin slews, where no checked pair looks. At CLK 0.175 ns and pin slew 0.01 ns OpenSTA reads a D setup rise (when !SCE) of 145.11 ps from the library against 141.94 ps direct (+3.17 ps), and an SCE setup rise (when !D&SCD) of 159.67 ps against 156.44 ps (+3.23 ps). The hold fall at the same pairs is 1.66 and 1.69 ps below the direct value. At CLK 0.375 ns the setup error is +2.12 to +2.22 ps at pin slews 0.01 and 0.05 ns. ``off_grid_pairs`` with ``base=`` pairs the CLK midpoint 0.175 ns only with pin midpoints from 0.1375 to 1.375 ns, and the pin midpoints 0.03 and 0.075 ns only with CLK 0.03, 1.25, 0.075 and 0.875 ns.
     - medium
     - sdfxtp_1's CLK axis adds 0.175 ns (``added_clock`` in the table of cell facts), searched as a row of its own so that the decks run before keep their keys, and ``off_grid_pairs`` meets every pin midpoint at the CLK midpoints next to an added CLK slew (0.1375 and 0.2125 ns, with the fast pin midpoints among them). 0.375 ns was not added then, because the probe's +2.22 ps lies within the bound; it was added in issue 22, with pin 0.2125 ns, after SCE when D&!SCD missed by 4.22 ps at CLK 0.375 ns. The rule that every CLK midpoint meets the fast pin midpoints was not applied to dfxtp_1 and dfrtp_4, which were not probed there (closing note of issue 11).
     - probes/clock_axis.py, probes/clock_axis_report.py, probes/clock_axis_sta.py (5 knees, 197 transients). The D arc was run at SCD low only; SCD moves its knees by at most 0.07 ps on the grid.
   * - K-2
     - The start of SCE_D leaves the scan-leg stack node a_657_47, which floats while SCE and SCD are low, at its operating point (0 V). Started at 1.2 V, the level that SCE high with SCD low leaves behind, the SCE rise setup asymptote at CLK 0.01 ns and SCE 0.01 ns drops from 275.43 to 266.27 ps (9.16 ps). The hold asymptote moves from -152.57 to -152.64 ps and the reference stays at 285.80 ps. The operating point is the slow case, so the library is on the safe side. The choice is not recorded, and no test holds it, so a start that loads with SCE high would lower the written setup by up to 9 ps and pass every check. a_640_369 floats the same way in SCE_SCD (not simulated).
     - low
     - The table of cell facts states the start of the scan-leg stack nodes and why. The history with SCE high before the window is not searched, and stands on signoff/pending as kisetta:sdfxtp_1:scan_leg_history. No deck test holds the choice yet.
     - probes/floating_stack.py (three reference and asymptote jobs, ``.ic`` on a_657_47 at 0 and 1.2 V).
   * - K-3
     - The written setup and hold of D and SCD are never simulated together at the side state that supplied neither. At 143 of the 256 D and SCD grid pairs (both edges), the larger setup and the larger hold come from different states. No failing case was found. At four such SCD pairs (rise at CLK 0.01/SCD 0.01, CLK 0.5/SCD 0.01 and CLK 0.01/SCD 1.5, fall at CLK 1.5/SCD 0.01), the written pair passes at D low and at D high, and it still passes 0.5 ps short on either skew. None of the 72 traced D and SCD contours reaches into the quadrant above the written pair. The separate maxima are sound only while each state's contour falls, and the grid accepts a rise of up to 1 ps. The largest rise on these arcs was 0; SCE_SCD, which has a single state, rose 0.48 ps at CLK 1.5 ns and SCE 0.01 ns.
     - low
     - The separate maxima stand, as the plan's DR-21 gives them. The rerun of the written pair at every state and the stricter rise rule for arcs with a free input were not built.
     - probes/written_pair.py (40 transients), probes/written_pair_excess.py, probes/states_margin.py (offline, on the built grid).
   * - K-4
     - The pending row kisetta:sdfxtp_1:pulse_scan_states has no failing case. The CLK pulse widths were searched with SCE high, SCD as the data and D low and high, at CLK 0.01, 0.15 and 1.5 ns, high and low pulses, both Q edges, from unseeded brackets. No scan width exceeds the D-path width of the same pulse and Q edge (the larger of SCD low and high, from the built results) by more than 0.09 ps, inside the 0.1 ps bracket. The low pulse that captures a Q fall is 4.50 ps narrower in the scan state at 0.01 ns with D low. The scan and D legs of the multiplexer have equal device sizes, and the data settles a relaxed skew before the pulse.
     - low
     - The scan states are not searched, and this probe is the record of why: the pending row kisetta:sdfxtp_1:pulse_scan_states was closed with it.
     - probes/pulse_scan_states.py (24 searches, 381 transients).
   * - K-5
     - The scan chain check of ``stacheck.yosys_instances`` does not see an unconnected input. ``hierarchy -check`` fails on a wrong port name (``.SE``), but a copy of sta/scan_chain.v with the second flop's SCD left unconnected links with exit 0. Yosys 0.69's dfflibmap cannot infer sdfxtp_1, so linking is still the right test. With the sdfxtp_1 library alone it lists $_DFF_P_ as unmapped and stops ("cannot be legalized: D flip-flops are not supported"). With the kit's library it maps the behavioural scan flop to dfxtp_1 and mux2_1, although it takes edfxtp_1 as a direct match for $_DFFE_PP_.
     - low
     - ``yosys_instances`` reads the netlist back with ``write_json`` and fails where an input pin of a library cell is left open (tests/test_pulse_arcs.py, ``test_yosys_fails_on_an_unconnected_input``).
     - probes/yosys/ (scan_flop.v, map.ys, kit.ys, wrong_port.v, missing_port.v).

Checked without a failing case: The stored-value net a_1349_413 is the node that the slave transmission gate drives, and it reaches Q through two inverters (via a_1520_315), so it sits at Q's level in both views. For every arc and state the first clock pulse loads the function's value at the pin's start level. That value is the start level itself for D, SCD and SCE_SCD, and it is the other level for SCE_D, which matches the choice of ``e_v0`` or ``e_v1`` and of the ``.nodeset``. Every point of the built grid (768) passed its start check. The reference delays follow the captured edge. SCE_D rise gives 285.78 to 285.82 ps at CLK 0.01 ns against cell_fall 284.24 ps, and 498.69 ps at CLK 1.5 ns against 498.68 ps. SCE_D fall gives 271.34 ps against cell_rise 270.69 ps. The ``when`` and ``sdf_cond`` strings match next_state (D&!SCE)|(SCD&SCE). OpenSTA 3.1.0 was run on the committed library at CLK 0.5 ns and pin slew 1.5 ns, and it picked the groups that doc/when_groups.rst describes for the test libraries. SCE held at 1 removes the D and SCE checks, and SCE held at 0 removes SCD and SCE. D high with SCD low uses the D&!SCD group (setup rise 0.974704 ns), and D low with SCD high uses !D&SCD (0.999160 ns). With nothing held, each SCE check takes the larger of the two groups. D held alone at 1 leaves only the D&!SCD group on SCE (probes/when/). CLK to Q at the other side states was measured on the full 7 by 7 grid. The four tables move by at most 1.0 ps and 1.2% against SCE and SCD low. The slowest change is +0.648 ps (+0.24%) on cell_rise at 0.01 ns and 0.0005 pF with SCD high, well inside 5% or 2 ps. The baseline deck reproduced the built tables exactly (probes/clock_to_q_states.py). Chained and unchained searches agree within 0.111 ps (SCE_D fall knee setup at CLK 0.01 ns, SCE 1.0 ns) at ten grid pairs of SCD and SCE_D, which is far inside the 3 ps bound and the 0.5 ps rebuilt floor. On the refined pin axis the bend is smooth. For SCD rise at CLK 0.25 ns, the straight line over 0.1, 0.175 and 0.25 ns misses the knee setup by 0.83 ps at the midpoint 0.1375 ns and by 0.88 ps at 0.15 ns, where the line over 0.1 and 0.25 ns alone missed by 4.00 ps at 0.175 ns (probes/chain_and_bend.py, 16 knees, 731 transients).

Seed tables and the seeded rebuild
----------------------------------

DR-27 and DR-32 of the plan's review changed the search's first brackets and the CI plan. The design of the seed tables that answers them was given, before it was built, with the specification and the plan to a reviewer who had no part in it (S21-1 to S21-5). The reviewer ran seeded and unseeded decks of dfxtp_1 in the extracted view at tt, one at a time (about 452 CPU-s in all), against the values of an unseeded rebuild at commit c063903 whose knees equal the committed library. Release searches, RESET_B pulses, the plain view's seeded runs and the added slews of dfrtp_4 and sdfxtp_1 were not probed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-27
     - The secant search missed both cost targets, because the figure guides a step only within about 20 ps of the boundary, so the cost of a search is set by how close its first bracket lies.
     - high
     - Each built cell has a seed table beside its library, written by ``kisetta seeds`` from its unseeded build (``make lib``). CI's rebuild of dfxtp_1 starts every search from its recorded value plus or minus 0.3 ps (contour points wider by their slope), and the off-grid pairs from an interpolation of the table plus or minus 9 ps. A missing, garbled or stale table stops the run; ``--unseeded`` runs without one.
     - tests/test_seeds.py (reading, refusals, interpolation off the grid in both axes and in the last interval), tests/test_seeding.py (seeded decks, the stale rules, the writer's refusals), tests/test_seed_tables.py (every knee, pulse width and release value of each committed table against the committed library), tests/test_seeded_search.py (a seeded knee in ngspice on a clean copy and on a copy with master_d_nfet_length_doubled). ``kisetta bench`` at commit a10a018 (reports/bench_tt.md): knees seeded with 1 ps errors and a 3 ps half-width took a median of 22 transients against the target of 16, which a knee of 12 fixed transients and two steps a search cannot meet (pending row kisetta:bench:seeded_knee_transients).
   * - DR-32
     - CI recomputed from the plan's figures came to 70.6 minutes, or 54.9 minutes at the seeded floor, against a limit of 60 minutes and a spread of 6.4 minutes between runs.
     - high
     - The seeded rebuild of the default sample, and the seeded reruns of the other cells. The README's table of CI parts takes its transients from ``kisetta transients``, which CI prints at its end.
     - ``.ci/run`` in a fresh clone of commit 3df7b84 on 2 cores (``taskset -c 0,1``): 25 min 58 s against 47 min 20 s at 860f8cb. The seeded rebuild of dfxtp_1 ran 4,659 transients against 9,883 unseeded, with 3 misses over 762 searches, and its library lies within 0.151 ps of the committed one. With the parts not built the plan projects about 44 minutes (README, CI plan).
   * - S21-1
     - The plain view's results at the kit's pairs hold two failed jobs (D rise at CLK 1.5 ns, D 0.01 and 0.5 ns, where doubling the relaxed skew moved the reference by 0.102 ps) with no search ends, so the table could not seed them and the seeded run would stop on every CI run or fall back to unseeded searches. dfrtp_4's plain recovery at CLK 1.5, RESET_B 0.01 ns and sdfxtp_1's plain relaxed-skew pairs have the same gap.
     - high
     - A failed job keeps the ends of every search that ended, its transient count and its deck key, and the table records them. ``kisetta seeds`` refuses a stage whose jobs outnumber its records, and the seeded decks refuse a grid point without a record.
     - tests/test_seeding.py (a missing job refused when the table is written, a missing record refused when the decks are seeded); the committed tables of dfxtp_1 and dfrtp_4 hold the failed plain points.
   * - S21-2
     - A deck key over the whole text makes the table stale on a reworded comment, a new title or another PDK root, each costing a ``make lib`` of every cell (about 84,000 transients), and lets through a table written at a later commit from results of an earlier one.
     - medium
     - The deck key drops the title and comment lines and writes the PDK root as $PDK_ROOT. ``kisetta seeds`` compares the cache key of every result with the cache key of the current unseeded deck and refuses a mismatch.
     - tests/test_seeding.py (a comment and a title change keep the table current, a changed stimulus or search setting makes it stale, the PDK root is not part of a key, results of other decks are refused).
   * - S21-3
     - The planned moved-value test cannot fail for broken seeding: a search that ignores the table, or seeds the rise job from the fall records, still converges by doubling to the value the unseeded search finds (128.95 and 128.90 ps knee setup under the fault at CLK and D 0.01 ns).
     - medium
     - On a clean copy the seeded knee of each pulse must end within the half-width of its own records with no miss, at most 3 steps a search and at most 20 transients; on the faulted copy the setup asymptote must miss at least once, the knee setup must move past the rebuilt tolerance, and every figure must agree with the unseeded search within 0.2 ps. ``kisetta transients`` prints the misses and the median transients of every result file in CI.
     - tests/test_seeded_search.py.
   * - S21-4
     - The recorded passing end lies within 0.1 ps of a single boundary except where pass and fail interleave (hold asymptote of D rise at CLK 0.01, D 1.5 ns), and a steep contour point moves by its slope times the asymptote's shift: sh5 of D fall at CLK 1.5, D 0.01 ns lies on a slope of 21.9 ps per ps, so a 0.1 ps shift moves it by 2.2 ps, and three contour searches missed once at 0.3 ps.
     - low
     - A contour point's half-width is 0.3 ps plus 0.1 ps times the larger slope to its recorded neighbours. The README states the interleaving and that a seeded value there can land about 0.25 ps from the recorded one; no agreement figure is claimed for contour points.
     - tests/test_seeding.py (``contour_half_widths`` on made-up slopes in both orders, and the half-width of sh5 on the committed table).
   * - S21-5
     - The plan counted the 26 off-grid knees at 18 transients, but at a 9 ps half-width they took 24 to 30, and it left out the other view's 18 asymptote jobs; the reason given for 9 ps (the 3 ps bound) is on the knee, not on each search, whose interpolation error reached 3.14 ps (knee offset of D rise at CLK 0.625, D 0.175 ns).
     - low
     - The README's CI table is taken from counted transients. The 9 ps half-width is stated as three times the largest interpolation error measured for one search.
     - The README's CI plan.

Reset histories, side states and the relaxed-skew rule
------------------------------------------------------

DR-28, DR-29, DR-31 and DR-35 of the plan's review, and review cases Q-3, D-2 and D-3 of dfrtp_4, were answered in issue 22. The rows give what was built and the test or run that covers each. The plan's text was not changed, so no second review was made; the two decisions that the plan leaves open (RC-1, RC-2) are written here with the runs that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-28
     - The release decks started in reset, from an operating point taken with RESET_B low, so removal at CLK and RESET_B 0.5 ns with the clock held low was written as 545.02 ps where a reset asserted in operation gives 550.86 ps.
     - high
     - Every release deck starts in operation: a fast CLK pulse with D and RESET_B high stores Q high, and RESET_B then falls at the job's slew. Recovery and removal are searched after four histories (still, pulse, pulsing, shortest) and the largest is written. Each transient stops the deck when the stored-value net is not high as RESET_B starts to fall, when RESET_B is asserted after the clock edge or is above half swing at the edge before its release, and, except after the shortest reset, when the stored-value net is not cleared before the first judged edge.
     - tests/test_release.py (deck text, job constants, guards on resistors just inside and past each band), tests/test_release_run.py (one ngspice run of every history at CLK and RESET_B 0.5 ns with the guard figures echoed at every transient, and decks that the guards stop). The rebuild of dfrtp_4 (``kisetta all --unseeded`` at commits cb04370 and 9137ac2) gave removal at CLK and RESET_B 0.5 ns of 550.90 ps after the still reset, 467.66 ps after one pulse, 462.46 ps after four and 547.40 ps after the shortest reset, against 545.02 ps written before from a start in reset; all 968 grid jobs passed at the first relaxed skew.
   * - DR-29
     - Doubling the relaxed skew moved the reference delay by 0.101 to 0.109 ps at seven pairs of the plain view, so those pairs were dropped and four medians read undecided.
     - low
     - A point whose reference moves by 0.1 ps or more is run again in a deck of its own at twice and then four times the relaxed skew (kisetta/relax.py); it is given up, with every move in its error, when the last doubling still misses. The search caps follow the factor (48, 51 and 54 steps; 16, 17 and 18 misses), and relax 1 renders as before, so no cache key or seed table changed. Retried records name their first-pass deck and every run.
     - tests/test_relax.py (the limit exclusive and just inside and past it in both directions, one and two doublings, a point given up in strict and listed runs, the seeded retry, seed tables from builds with retried points), tests/test_contour.py (the caps at 2 and 4 times). In the plain view's kit stages, at commit 90ad00b: dfxtp_1 D rise at CLK 1.5 ns and D 0.01 ns passed at four times (0.102, 0.112, 0.060 ps) and at D 0.5 ns at twice (0.102, 0.081 ps); sdfxtp_1 SCD rise at SCD 0.01 and 0.5 ns passed at four and two times, SCE_D fall at SCE 0.5 and 1.5 ns at twice. The medians are decided (reports of each cell). The plain view of dfrtp_4 at CLK 1.5 ns, RESET_B 0.01 ns still moved by 0.100 ps after both doublings and stands on signoff/pending. Not checked by the rule: the hold asymptote moved by 0.13 to 0.86 ps between the first relaxed skew and the one that passed (sdfxtp_1 SCD hold at CLK 1.5 ns, SCD 0.01 ns: -63.64 to -64.50 ps), because the rule reads the reference delay alone.
   * - DR-31
     - The shortest legal reset placed one min_pulse_width before the release left RESET_B high at the clock edge at removal's passing end.
     - high
     - The assertion's 50% point comes one written RESET_B min_pulse_width before the earlier of the release and the CLK edge, read at the job's slew by linear interpolation along the pulse index, from the build's RESET_B pulse results or, in a seeded run, the seed table's widths (the committed library's). The RESET_B pulse stage runs before the release stage.
     - tests/test_release.py (the placement from the job constants and on resistors, ``ResetWidths`` on, between and past its slews), tests/test_release_run.py (the assertion one width before the earlier edge at every transient of the shortest reset, measured).
   * - DR-35
     - Four CLK pulses during the reset gave recovery 1.38 and 0.49 ps above one pulse, and no history searched it.
     - low
     - The pulsing history runs four fast CLK pulses of a 1.03 ns period between the assertion and the judged edge.
     - tests/test_release.py (the clock points of each history). In the rebuild the pulsing reset gives the written recovery at 118 of the 121 grid pairs (pulse 2, still 1), and the still reset the written removal at 97 (shortest 24).
   * - Q-3
     - The RESET_B pulse and the clear arc were measured with CLK low and D high only; with CLK high the clear delay at RESET_B 1.5 ns and 0.5 fF was 923.3 ps against 913.3 ps written.
     - medium
     - The clear arc and the RESET_B pulse are measured at CLK low and high and D low and high, each set after the loading edge; the clear tables hold the slowest state at each entry, the pulse the widest, and the rerun compares the slowest reference delay over the states with the clear table.
     - tests/test_deck.py (the clear runs of every state, ``slowest`` in both orders), tests/test_reset_pulse.py (four decks, each state's CLK and D waves), tests/test_checks.py (``test_reset_pulse_reference_is_the_slowest_state``). In the rebuild CLK high is the slowest state at 36 of the 49 clear cell_fall entries (up to 49.77 ps between states), the RESET_B pulse with CLK high is up to 13.4 ps wider from 0.5625 to 0.75 ns and narrower below, and the off-grid check of the widest state missed by 3.05 ps at 0.875 ns until that slew was added in decks of its own (1.54 ps after, at 0.53125 ns).
   * - RC-1
     - With the RESET_B pulse's falling edge a relaxed width after the start, the reference at CLK high and D low moved by 0.196, 0.226 and 0.177 ps as the relaxed width doubled three times (RESET_B 1.0 ns), because a master node floats there and drifts with the wait, so the rule gave the point up.
     - medium
     - The falling edge comes a fixed wait after the start (the relaxed width at its first value), so the doubled reference moves the rising edge alone, which is what the check is for.
     - tests/test_reset_pulse.py (``test_judged_on_q_fall_from_the_reset_edge``); the rebuilt RESET_B pulse stage, in which no point needed a doubling.
   * - RC-2
     - After the shortest reset the assertion moves with the release, so the reference run's own reset history changes when the relaxed skew doubles: at CLK 0.01 ns, RESET_B 0.25 ns its reference moved by 0.869, 0.134 and 0.104 ps and the rule gave the point up.
     - medium
     - The shortest reset's recovery and removal borrow the reference delay of the still reset's recovery at the same pair, which shares their deck. The capture after the shortest reset is then judged against the delay of a cell whose reset has settled.
     - tests/test_release.py (the borrowed reference and the refusals of a job without its twin), tests/test_release_run.py (no reference run of the shortest reset in ngspice). In the rebuild no shortest job needed a doubling.

The beside library and input slew limits
----------------------------------------

DR-30, DR-33 and DR-34 of the plan's review were answered in issue 23. The plan's text was not changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-30
     - A design of about 13,000 cells read with the kit's library and then the merged library drew warning 1111 24 times, all about sdfxtp_1, and no reading order gave Kisetta's tables for all three cells; ``kisetta merge`` could not run from the committed files.
     - high
     - ``kisetta merge`` writes a full library and a beside library whose cells carry exactly the kit's timing groups, the larger over the states that a kit group covers (``liberty.beside_cell``, ``liberty.beside_text``, ``flow.merge``). ``make merge`` (``--all-committed``) writes both from lib/tt and runs no ngspice. ``kisetta beside`` checks every cell of the beside library on sta/beside.v in both orders and sets no warning aside.
     - tests/test_beside_library.py (a kit group split by two conditions with unequal values in both orders, a withheld condition, a kit group and a kit table that the cell lacks, a garbled kit library with nothing written, ``make merge`` in a fresh clone with an ngspice that records being run), tests/test_beside.py (the check in both orders on the beside library of the committed files, warning 1111 when a group is taken out, the report parser). ``kisetta beside`` after ``make merge`` at commit 7b9c4b5: every figure of the three cells from Kisetta's tables with the kit's library read first and from the kit's with it read second, no warning in either order (README).
   * - DR-33
     - The beside SCE group would carry the value of !D&SCD alone for both states of the kit's when-less group while SCE when D&!SCD was withheld.
     - medium
     - A kit group is carried only when the written groups' ``when`` holds in every state that it covers, the states where its pin changes next_state. sdfxtp_1 was left out of the beside library until issue 22 wrote SCE when D&!SCD again; it is now carried with the larger of the two SCE conditions at each point.
     - tests/test_beside_library.py (withheld and partly covered conditions leave the cell out; the test of the committed libraries reads which SCE conditions lib/tt holds).
   * - DR-34
     - default_max_transition limits no input pin in OpenSTA 3.1, and a pin's limit comes from the library read last, so the beside order removed the kit's input limit.
     - medium
     - Every input pin written by ``kisetta lib`` and by the beside writer carries the max_transition of the kit's pin (``liberty.input_limits``). The committed libraries were written again from their results by ``kisetta lib`` at commit 7b9c4b5, which added only those lines and the first line.
     - tests/test_beside.py with sta/max_transition.tcl (the kit's library, then the beside library, then a made-up library with default_max_transition only: a 2.0 ns transition violates the 1.5 ns limit at CLK and D of dfxtp_1 once the clock is propagated, the pins of an ideal clock are not checked, the made-up cell's output is limited and its input is not, and with the input limits taken out of the beside library no violation is reported), tests/test_beside_library.py (``test_committed_inputs_carry_the_kit_s_max_transition``).
