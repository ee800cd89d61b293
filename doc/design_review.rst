=====================================
btikit design review
=====================================

1 Plan review
=============

The findings below come from the design review of the plan, held before any
design work against the statement of work. Each finding gives the failing case, its severity, the fix taken into the plan
(or the reason for none) and the test or run that covers it. A row whose part
is not built yet says so, and its part stands on the pending list
(``signoff/pending``) until the covering test exists.

The findings of the plan review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One pass rule for every constraint. ``sg13g2_dlhq_1`` setup to GATE
       falling has a negative reference delay, so no offset passes, and latch
       hold and removal launch no edge, so every offset passes.
     - high
     - A pass rule for each check kind, and both bracket ends simulated first
       with exactly one passing.
     - Flip-flops: one case per row on ``sg13g2_dfrbp_1`` at 63.4 ps, judged
       again from the waveforms 1 ps past the failing end of the last bracket
       and 1 ps inside the written value (``setup_rule_passes_inside_and_fails_past``,
       ``hold_rule_…``, ``recovery_rule_…``, ``removal_rule_…``,
       ``clock_pulse_rule_…``, ``reset_pulse_rule_…`` and
       ``scan_flip_flop_rows_pass_inside_and_fail_past`` for the rows of
       ``sdfbbp_1``, in ``tests/constraint.rs``); a bracket whose ends both
       pass or both fail fails its point with that reason
       (``bracket_whose_ends_both_pass_fails_the_point``,
       ``bracket_whose_ends_both_fail_fails_the_point``). Latches: setup of
       D to the closing edge launches Q from D, and hold keeps a level, as
       removal does; one case per latch row on ``sg13g2_dlhq_1``, both
       edges of D, judged the same way (``latch_setup_rule_passes_inside_and_fails_past``,
       ``latch_hold_rule_…``, ``latch_gate_pulse_rule_…``), and a setup deck
       whose gate never opens fails its point with the reference's reason
       (``latch_setup_whose_gate_never_opens_fails_the_point``). The latch
       setup and hold tables themselves are not written, because their
       benches miss the history check (row 22).
   * - 2
     - 5 × 5 constraint tables miss 2 ps between points (12 ps in the first
       interval of the ``dfrbp_1`` setup curve).
     - high
     - Constraint indices refined until the midpoint error is at most 1.5 ps.
     - Held for ``sg13g2_dfrbp_1``. Four refinement rounds on its tables at
       tt_1p20V_125C took the index from 5 × 5 to 17 × 13, and the last
       round's 3672 midpoints all lie within 1.5 ps (worst 1.493 ps,
       ``reports/grid.md``, section 5). On that index,
       ``setup_and_hold_meet_the_class_bound_at_six_points``
       (``tests/class_bound.rs``, outside CI) found its setup and hold at
       most 1.25 ps from direct bisection at both corners, against 2 ps (the
       eight-point index had missed by up to 5.75 ps), and the CI test
       ``…_at_two_points`` judges every table that is written. The setup and
       hold tables of ``sg13g2_dfrbp_1`` and ``sg13g2_dfrbp_2`` have since
       been left out after missing the history check (row 22), and those of
       ``sg13g2_sdfbbp_1`` and both latches were not characterised, because
       their benches miss the same check, so the class bound now finds no
       table to judge; each stands on the pending list. Checked
       on the latches' written tables at tt_1p20V_125C (``reports/grid.md``,
       check at tt_1p20V_125C): 1254 of 1256 midpoints lie within 1.5 ps,
       and the GATE_N and GATE pulse widths miss at 41.0 ps by 2.970 ps and
       2.301 ps, listed as ``btikit:grid:tt_1p20V_125C/latch_pulse_widths``.
   * - 3
     - Constraint derates as ratios. A setup of 1.6 ps ageing to 4.6 ps gives
       a cell derate of 2.9, and a negative hold gets easier under a
       multiplying check derate.
     - high
     - Ratios for delay and slew only, constraints as aged minus fresh in ps,
       no check derate in the Tcl.
     - ``btikit derate`` takes ratios from delay and slew entries above a
       10 ps floor only (``floor_splits_ratios_from_differences``,
       ``least_greatest_and_mean_in_both_orders`` in ``tests/derate.rs``),
       and gives each constraint as aged minus fresh in ps from a search of
       both corners to 0.015 ps (``recovery_change_holds_against_aged_transients``
       in ``tests/aged.rs``). The Tcl sets no ``-cell_check``
       (``tcl_starts_with_its_generator_and_rules``).
   * - 4
     - Drift-corrected NBTI at 1.2 V falls below zero shift, outside an axis
       that starts at 0 mV.
     - high
     - Signed ring axes down to −5 mV, signed fits started from fixed-exponent
       fits, "not fitting" reported rather than an error.
     - The ring axes are signed down to −5 mV, and the playback of the ring
       table includes −3 mV on each axis
       (``committed_table_plays_back_at_unseen_points`` in ``tests/ring.rs``).
       The committed NBTI and no-stress pair is inverted without error and
       its corrected trace falls to −0.083 mV, where every law is reported as
       not fitting (``drift_pair_fits_and_falls_below_zero`` in
       ``tests/fit.rs``). Its trace does not change sign after t = 0 as the
       study's did, a listed miss (``drift_pair_takes_both_signs_after_t0``).
   * - 5
     - A rounded f(0) shifts every ΔVth by 0.010 mV and moves the fitted
       exponent of the 0.13 % case out of its interval.
     - high
     - An offset ΔV0 fitted in every power law.
     - ``committed_cases_are_recovered`` and
       ``table_generated_cases_are_recovered`` (``tests/fit.rs``), on the six
       rounded committed logs and on table-generated logs at four counter
       phases. The 0.13 % case gives n = 0.1607 ± 0.0182 with 1/6 inside.
       Two of the 24 table-generated logs miss and are listed.
   * - 6
     - Unrounded synthetic logs come back exact, so the interval of n shrinks
       to the solver's tolerance.
     - medium
     - Every committed case rounded to the 60 µs count.
     - ``committed_logs_name_their_generator`` (``tests/fit.rs``) requires
       every frequency of every committed log to be a whole count of the
       window, and ``frequency_is_rounded_to_a_window_count`` checks the
       count by hand.
   * - 7
     - The NBTI-on-NMOS patch is never exercised when inversion only reads the
       committed table.
     - medium
     - One stress-to-device function (``stressed_device``) used by benches,
       inversion and netlists, and a direct ``nor11`` run against the table.
     - The netlist writer, the inversion (``log_device``) and the synthetic
       generators use the function
       (``netlist::tests::stress_goes_to_its_own_device``,
       ``each_stress_is_inverted_on_its_own_device``). The fault
       ``nbti_on_nmos`` is caught by
       ``nbti_shift_of_2_mv_on_nor11_matches_the_table`` and
       ``nbti_case_is_inverted_to_its_given_shift`` (``tests/fit.rs``).
   * - 8
     - Swapped or dropped shifts change aged tables by 0.1 % to 0.3 %, inside
       sign-off's bounds.
     - medium
     - A netlist audit that reads the device type from the kit model name, a
       derate second simulation, and the fault "aged netlist left unshifted".
     - The netlist audit and its tests (``tests/audit.rs``), and
       ``aged_corner_netlists_pass_the_audit`` on every netlist of the aged
       corner. The derate second simulation with each shift alone
       (``aged_delays_agree_with_each_shift_alone``, ``tests/aged.rs``) and
       the fault ``aged_unshifted``, which both catch.
   * - 9
     - A 30 ns ``nor11`` point took 19.6 s against 4 s budgeted.
     - medium
     - The cheapest ring deck that meets 1e-6, and costs measured again.
     - The ring deck was made cheaper: crossings are taken on a cubic
       through the nearest samples, so a 5 ps step with K = 1 and M = 2 meets
       1e-6. The candidates, the resolution of every ring and axis and the
       cost of a point are in the ring report, and the table's cost in the run
       cost report. ``resolution_meets_its_limit_on_nor11_and_inv11`` (``tests/ring.rs``)
       holds the resolution in CI. The direct synthetic logs took 134.7 s
       with 6 workers (run cost report).
   * - 10
     - CI on 2 cores came to 56 to 77 minutes with refined constraint tables.
     - medium
     - A smaller sample library, a fixed subset of class-bound points, faults
       as incremental rebuilds, CI timed under ``taskset -c 0,1``.
     - CI timing in ``reports/cost.md``.
   * - 11
     - The NBTI figure was turned into millivolts with the NMOS Vth0.
     - low
     - Each ratio uses its own device type's Vth0.
     - ``btikit vth`` writes both device types per corner
       (``models/vth_*.toml``), and ``ReferenceFile::ratio`` takes the
       reference of the device type it is given.
       ``ratios_use_their_own_device_reference`` (``tests/vth.rs``) takes the
       study's 0.13 % against the PMOS reference (0.477 mV) and requires the
       two references to differ by more than 10 mV, so a swap is seen. The
       fit report takes each ratio over its log's own device type, and
       ``cases_reach_the_study_ratios`` (``tests/fit.rs``) checks 0.53 % of
       the PMOS reference.
   * - 12
     - A kit-mapped design takes almost no ageing from the derate Tcl, and
       says nothing.
     - high
     - The README names the covered cells, and the Tcl prints how many of
       the design's instances it derated.
     - README, section 5; the printed count is required to equal the
       design's covered instances in ``sta_beside_the_kit_library``,
       ``sta_beside_a_project_library_lacking_a_cell`` and
       ``sta_carries_the_ratio_into_both_fresh_corners``
       (``tests/derate.rs``).
   * - 13
     - A library-cell derate applies in every corner of a session.
     - medium
     - The Tcl is for sessions whose corners are all fresh, never beside the
       aged Liberty; its header and the README say so.
     - ``sta_carries_the_ratio_into_both_fresh_corners``: the same ratio in
       both fresh corners of one session.
   * - 14
     - A derate sourced before ``link_design`` is dropped without a message.
     - medium
     - The Tcl is sourced after linking and stops with an error before it.
     - Every session test requires each instance delay to equal the fresh
       delay times its derate; ``sta_refuses_the_tcl_before_link_design``
       requires the error and a failing exit.
   * - 15
     - The Tcl warns beside a library that lacks a cell.
     - medium
     - Each line is guarded by ``get_lib_cells -quiet``.
     - ``sta_beside_a_project_library_lacking_a_cell`` and
       ``sta_beside_the_kit_library``: no line of OpenSTA's output holds a
       warning or an error. The kit's library and a project library are run
       in separate sessions, because OpenSTA warns when both are read into
       one (Warning 1111, a timing group of the kit's cell that the
       project's lacks, such as the setup and hold left out of every
       sequential cell); the Tcl itself adds no warning.
   * - 16
     - An early derate above 1 makes hold slack easier.
     - medium
     - The early derate is the least ratio or 1, whichever is smaller.
     - ``early_is_the_least_ratio_or_one`` and every session test, which
       requires each written ``-early`` to be at most 1.

2 Second review of the plan
===========================

A second reading of the plan raised three cases. Each was tried with one short
ngspice run per point at tt, 1.2 V and 25 °C, with 100 ps input edges and a
5 fF load, before its part is built. The decks of the points quoted below are
kept in ``tests/cases/review/`` with the figures they print. None of the three
parts is built yet, so each rule below is the one the part will be built to.

The cases of the second review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Rule for the part
     - Result of the probe, and cover
   * - R1
     - Flip-flop hold asks only that Q takes and keeps the value, so a
       disturbed master that recovers late passes, and bisection settles
       beside it.
     - high
     - Flip-flop hold also requires clock-to-Q at most 1.10 × the reference
       delay, as setup does, with a test case just past that limit.
     - Held. On ``sg13g2_dfrbp_1`` with D falling 57.5 ps before the clock
       edge Q still took the value, with clock-to-Q 546 ps against a 223 ps
       reference (2.45 ×). The 1.10 × point lies near 29 ps before the edge.
       Built: hold is judged by the same clock-to-Q limit as setup. At
       63.4 ps on both pins, 1 ps past the failing end of the last bracket, Q
       still reached the captured value, and only the limit refused it
       (``hold_rule_passes_inside_and_fails_past`` in ``tests/constraint.rs``).
   * - R2
     - Delay derates taken as ratios of entries that pass near zero, claimed
       for ``sg13g2_nor2_1`` A→Y with slow input and 1 fF, and for latch D→Q
       with slow D.
     - high
     - Delay and slew ratios only from entries whose fresh value is above a
       stated floor, other entries reported as aged minus fresh in ps.
     - Wrong for ``nor2_1``. A→Y falling with a 2.5074 ns input and 1 fF took
       215 ps at 25 °C and 173 ps at 125 °C (switching point at A = 0.602 V).
       Latch D→Q was not run. The floor is kept: ``btikit derate`` takes a
       ratio only from entries above 10 ps and gives the others as aged
       minus fresh (``floor_splits_ratios_from_differences`` in
       ``tests/derate.rs``); in the committed report one entry lies below it
       (``sg13g2_inv_1`` fall_transition at 18.6 ps and 1 fF, 9.253 ps).
   * - R3
     - ``sg13g2_dllrq_1`` recovery taken against the opening edge (GATE_N
       falling) never checks a release near the closing edge.
     - high
     - Recovery and removal of ``dllrq_1`` are taken against GATE_N rising,
       and the bracket must reach past that edge. Recovery passes when
       RESET_B-to-Q is at most 1.10 × the reference and Q keeps D after
       closing. ``dllrq_1`` joins the pass-rule tests.
     - Held in part. A release just before GATE_N rises did not fail (Q reached
       1 with 125 ps against a 122 ps reference), but the boundary does sit at
       the closing edge: Q still reached 1 for releases up to 47.5 ps after
       GATE_N rose (2.48 × the reference) and stayed at 0 from 47.75 ps.
       Built so: ``latch_recovery_rule_passes_inside_and_fails_past`` and
       ``latch_removal_rule_…`` (``tests/constraint.rs``) bisect both at
       63.4 ps on both pins at typ_1p20V_25C and judge the waveforms 1 ps
       past and 1 ps inside. In this change's test runs the recovery came
       out at −27.2 ps, a release after the 50 % crossing of GATE_N rising,
       and 1 ps past it Q rose 105.5 ps after the release against a limit of
       104.3 ps, so the delay limit refuses it. The tables are written at
       both fresh corners.

3 Review of the ring stage as built
===================================

The ring stage departs from the plan in two places. The frequency is computed
by btikit from the waveform of ``n0`` that ngspice writes, with each crossing
taken on a cubic through the nearest samples, where the plan had ngspice print
it. The stop time uses the slowest period of each ring rather than that of the
slowest ring. A review of the change read the ring code, ported the crossing
search to a second implementation, reproduced the resolution figures of the
ring report and tried a mutant of the crossing search. It found no fault of
sign, device, wiring or crossing count. Its cases are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A cubic through the four samples before the upper bracketing sample
       passed every test, moved frequencies by up to 1.8e-5 and still met the
       resolution limit on ``nor11``.
     - low
     - A step whose crossing lies at 3.5 only for the samples at 2 to 5.
     - ``crossings_are_interpolated``
   * - C2
     - With K = 0, ``nand11`` at (50, −5) mV passed the regularity rule while
       its frequency was 5.0e-4 off, because its first period lies within
       0.1 % of the settled ones.
     - low
     - The first crossing is always skipped, checked before any run.
     - ``window_from_the_first_crossing_is_refused``
   * - C3
     - The CI resolution test held only ``nor11`` (7.35e-8), fourteen times
       under the limit, while ``inv11`` (4.57e-7) has the least margin.
     - low
     - CI also measures the PMOS axis of ``inv11``.
     - ``resolution_meets_its_limit_on_nor11_and_inv11``
   * - C4
     - The table reader ignored free comment lines and took the last of a
       repeated key, so ``# kit = nokit`` followed by
       ``# kit = ihp-sg13g2`` was read.
     - low
     - Only the generator line and the known keys, each once.
     - ``garbled_table_fails``
   * - C5
     - The resolution limit and the reader's Δf agreement had no case just
       past them.
     - low
     - Cases at 0.99 and 1.01 of the resolution limit, and at 0.9e-8 and
       1.1e-8 of the agreement.
     - ``resolution_fails_just_past_its_limit``, ``garbled_table_fails``
   * - C6
     - A table written with another measurement could be played back, and
       only the regenerated points would show it.
     - low
     - The playback refuses a table whose measurement line differs.
     - ``table_of_another_measurement_is_refused``

4 Review of the fit stage as built
==================================

The fit stage departs from the plan in four places. A ``nostr`` log given
alone is inverted as an equivalent shift on the device that its ring's own
stress ages, because the plan gives no axis for it. The shift of a power law
at 200,000 s and at the lifetime is A t^n, without the offset ΔV0, because the
offset is the counting error of f(0). A free law whose n is not positive is
reported as not fitting. The table generator takes a counter phase, so that
the tests can round f(0) and the later records in four ways. A review of the
change read the fit code, the tests, the patches and the committed logs and
reports, worked the fits again outside the project, ran the two patches and
regenerated two of the logs. It found the mathematics, units and signs right
and the committed reports reproducible. Its cases are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The exponent-recovery misses of the table-generated logs stand on the
       pending list, and the recovery tests compare their misses with that
       list.
     - high
     - None. The issue of this stage asks that a recovery case that misses
       stays in as a listed miss with its figures. The accuracy gate of the
       stage is the law playback at records the fit never saw, which fails CI
       when missed and is never listed.
     - ``fitted_laws_play_back_at_held_out_records``; the two misses are in
       the fit datasheet, section 6.
   * - F2
     - The fits evaluated t^n through the same function as the generators,
       so the patch ``exponent_quarter`` made both use 1/4, and all 16
       given-1/6 table logs were judged recovered. Only the 1/4 case and the
       end-of-life hand calculation failed.
     - medium
     - The fits evaluate each law with their own code.
     - ``table_generated_cases_are_recovered`` now misses all 16 given-1/6
       logs under the patch (n near 0.245).
   * - F3
     - A log with too few records was refused with no file named, and the
       temperature, ring and out-of-range refusals named no line.
     - medium
     - The reader keeps the line of each key and record, and every later
       refusal names file and line.
     - ``refusals_after_reading_name_file_and_line``
   * - F4
     - The NBTI inversion test took its given shift through the
       stress-to-device function, so under ``nbti_on_nmos`` it compared with
       the NMOS reference.
     - low
     - The given shift is 0.13 % of the PMOS reference, read directly.
     - ``nbti_case_is_inverted_to_its_given_shift``
   * - F5
     - The garbled-log corpus had no time that is not a number, no zero
       stress supply and no empty file, and a missing held-out record was
       untested.
     - low
     - Three more garbled logs and a held-out test.
     - ``garbled_logs_are_refused_at_their_line``,
       ``held_out_record_that_is_missing_fails``
   * - F6
     - The Levenberg–Marquardt count is a cap of 800 evaluations, and the
       crate's tolerances may stop it sooner.
     - low
     - None. The loop stops by count or by tolerance, never by time, and the
       fit datasheet says so.
     - ``free_power_law_recovers_either_stated_exponent``

5 Review of the flip-flop and latch delay arcs as built
=======================================================

The flip-flops and latches depart from the plan in three places. Their delay
and slew tables take an index of their own, refined like the gates' index,
because a flip-flop transient costs about ten times a gate's. Each side state
is reached by a stimulus that the characteriser searches from the cell's ff or
latch group, starting from a DC point at which the state is fixed. The
asynchronous arcs try both clock phases with one level of D, chosen as the
slower of the two in a trial run, and not every level that their ``when``
allows. A review of the change read the new code, the deck template, the cell
descriptions and the tests against the kit's netlists and Verilog models,
without running them. It found the ff and latch groups, the clear and preset
arcs, the state model, the DC starts and the deck's measurement windows right.
Its cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``sg13g2_dllrq_1`` with GATE_N low and D high raises Q when RESET_B
       is released, and the library had no arc for that edge. The cell
       description could not state it, because a clear or preset arc had to
       be timed on the edge that asserts the reset.
     - medium
     - A clear or preset arc may also be timed on the edge that releases the
       reset, when the state model then moves the output the way the timing
       type names. ``sg13g2_dllrq_1`` has a RESET_B to Q preset arc.
     - ``stimulus_reaches_the_state_before_the_edge``
   * - S2
     - The sample check accepted a whole cell with a timing group left out,
       and a clock-only flip-flop holding its reset arcs instead.
     - medium
     - The check reads the sample list of the Makefile. A cell sampled whole
       must equal the full one, and a cell sampled for one pin must hold
       exactly the full cell's timing groups from that pin.
     - ``changed_or_missing_cell_is_found``
   * - S3
     - A hand-made 2 × 2 sequential index was read as if it were refined.
     - medium
     - An index file must start with the line that ``btikit grid`` writes,
       and the trial file was removed.
     - ``index_file_round_trip_and_faults``
   * - S4
     - A state variable named like an output passed the description check
       and was refused only by the Liberty writer after the runs.
     - low
     - The check compares the state variables with every pin.
     - ``sequential_description_faults_fail``
   * - S5
     - ``--cells sg13g2_nand2_1:A`` failed because B lost its capacitance
       side levels with its arc, and a cell given twice wrote two groups.
     - low
     - An input keeps the side levels of its dropped arc for capacitance,
       and a cell given twice is refused.
     - ``pin_restricted_cells_keep_capacitance_states``
   * - S6
     - The last input change comes 0.41 ns before the timed edge, two to
       three setup times, while the constraints are to take their reference
       delay with 2 ns between the edges.
     - low
     - None. A probe of ``sg13g2_dfrbp_1`` CLK to Q falling at 18.6 ps and
       1 fF at typ_1p20V_25C, with the clock edge moved to 2 ns after the
       data change, moved the delay by 0.03 % (160.29 to 160.24 ps). A 2 ns
       hold would nearly double the cost of the small-load points.
     - The probe run described here, not repeated in CI.
   * - S7
     - Most capacitance benches start from a DC point at which a latch loop
       is bistable.
     - low
     - None. The input charge hardly depends on the stored level, and an
       output left between the rails fails the bench's level check.
     - ``capacitance_sign_is_checked``
   * - S8
     - No test mapped a register onto a written library, so no check read a
       written ff group with ``dfflibmap``.
     - low
     - A two-bit register with an active-low reset is mapped onto every
       committed library.
     - ``committed_libraries_map_a_reset_register``
   * - S9
     - The sequential tests held one load only, left the slew and delay
       refusals and four description faults untested, and the step test
       missed the points where the 10 ps cap holds and a slow clock drives a
       fast output.
     - low
     - Those cases were added, and the grid report names the points of the
       step test.
     - ``sequential_loads_return_in_order``,
       ``known_state_and_settling_are_checked``,
       ``sequential_description_faults_fail``,
       ``sequential_step_is_converged``
   * - S10
     - A debugging test file with no assertion was left in the change.
     - low
     - Removed.
     - none needed
   * - S11
     - The cell descriptions explained the side-state choice by a circuit
       mechanism that the netlists do not have.
     - low
     - The comments state only which levels were simulated in the trial run
       and which was slower.
     - none needed
   * - S12
     - Found by sign-off after the review: the Q arcs of the flip-flops lie
       up to 4.55 % above sign-off's own runs (``sg13g2_dfrbp_2`` CLK to Q
       falling at typ_1p20V_25C, 18.6 ps and 44.7 fF), close to its 5 %.
       Sign-off loads Q_N with the table's load, and the bench here leaves
       it unloaded, whose faster edge slows Q by 4.4 % at that point.
     - medium
     - None yet. The plan asks for the other outputs to be unloaded, which
       is the slower side. Loading them as sign-off does would change the
       plan and needs its review.
     - ``signoff run``, arcs check; the cell datasheet, section 6.

6 Review of the flip-flop constraint testbench as built
========================================================

A helper with no part in the change read the constraint deck template, its
control loop, the stimulus planning in the ff group, the constraint sweep and
index, and their tests against the plan's section on setup, hold, recovery,
removal and pulse width, before the tables of both corners were run. It ran
no simulation. It found no fault in the sense of an offset, the passing end,
the launching edge, the axis order or the sample against the full corner.
Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Action
     - Covered by
   * - C1
     - A 2 ns reference pulse does not reach the rail when the ramp is longer
       than 2 ns (at 2.5 ns transition the CLK reference peaked at 0.89 V),
       so the 1.10 × rule was judged against a weakened reference.
     - medium
     - The reference pulse, and the passing end of a pulse's whole bracket,
       are wider by the full ramp.
     - ``clock_pulse_rule_passes_inside_and_fails_past``,
       ``reset_pulse_rule_…``
   * - C2
     - The rows of ``sg13g2_sdfbbp_1`` alone (SET_B against RESET_B, SET_B
       recovery, the select pin) had no pass-rule case. The non-sequential
       rows are not in the plan's pass-rule table either.
     - medium
     - Cases added. The plan's table is not changed here; the rule taken is
       in the constraint datasheet, section 2.
     - ``scan_flip_flop_rows_pass_inside_and_fail_past``
   * - C3
     - The plan review's rows 1 and 2 and case R1 still read "not built".
     - low
     - Rewritten with their tests.
     - sections 1 and 2 above
   * - C4
     - 14 halvings take the 4 ns bracket to 0.244 ps, leaving 0.006 ps for
       the 6-digit offsets of the control loop, and a pulse's peak points
       1 fs apart round onto each other.
     - low
     - 15 halvings; the peak points are 0.1 ps apart.
     - the width of the last bracket is checked when it is read
       (``bracket_wider_than_the_resolution_fails``)
   * - C5
     - The reference took any delay, also one at or before the launching edge.
     - low
     - The reference must have a positive delay, or the point fails.
     - no test of its own; the pass-rule cases run the reference
   * - C6
     - The results accepted a point, status or trial number that is not a
       whole number, and a result line with trailing text.
     - low
     - Whole numbers are required, and the shared log reader, which every
       deck uses, refuses a result line with anything after its value but
       one of the three tails that the decks' meas forms print (targ and
       trig, at, from and to).
     - ``constraint_values`` checks;
       ``result_line_with_trailing_text_is_refused``
   * - C7
     - A comment on the step gave another step and bound than its test.
     - low
     - Reworded to the test's figures.
     - ``constraint_step_is_converged_at_every_kind``
   * - C8
     - Nothing tied the swept offset to the edges as simulated.
     - low
     - The pass-rule cases measure the offset between the dumped edges,
       within 0.02 ps.
     - the pass-rule cases

7 Amendment: constraint search and run cost
===========================================

The plan's search of setup, hold, recovery, removal and pulse width, and its
costs, were amended after a review that ran the proposed search with real
transients on ``sg13g2_dfrbp_1``, ``sg13g2_dlhq_1`` and ``sg13g2_sdfbbp_1``.
The search is built as the constraint datasheet gives it in section 3, and
the clocked history of finding 22 as it gives it in section 6. The findings
and their cover are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Five transients a point cannot be met: with a ±2 ps bracket around the
       setup of rising D at 605.9 ps on both axes the curved margin puts the
       first two regula falsi steps on the passing side.
     - high
     - Six transients a point budgeted, each point predicted from the plane
       through its neighbours, and each step after the first moved on by half
       the resolution towards the end left in place.
     - ``regula_falsi_step_lands_where_the_margins_put_it`` and
       ``regula_falsi_step_with_the_passing_end_found_first``
       (``tests/search.rs``, with the margins worked by hand); the
       transients a point counted by ``btikit char`` and kept in the run
       cost report, section 6
   * - 18
     - A missed prediction fails the point: a ±3 ps bracket at the same point
       passes at both ends.
     - high
     - The agreeing end moves outward, doubling its distance from the
       prediction, up to the whole bracket, before the point fails.
     - ``missed_prediction_recovers_by_widening`` (both sides) and
       ``whole_bracket_that_agrees_fails_the_point`` (both passing and both
       failing, from the whole bracket and after widening)
   * - 19
     - A keep-level margin is a step, so regula falsi crawls (removal of
       RESET_B took 15 trials to 0.34 ps).
     - high
     - Rules that only keep a level print no margin and are halved, as is an
       end with no margin or with a margin against its verdict.
     - ``removal_is_halved_within_eleven_trials`` (``tests/constraint.rs``,
       on ``sg13g2_dfrbp_1``), ``keep_level_rule_halves`` and
       ``step_without_a_usable_margin_halves`` (``tests/search.rs``)
   * - 20
     - The CI sample's setup table on the full index costs 20 minutes on two
       cores for two corners.
     - medium
     - The sample's constraint tables, setup of rising D and hold of falling
       D, use the sample index (the first, every fourth and the last value of
       each axis, 5 × 4).
     - ``sample_cells_equal_the_full_corner`` (``tests/sample.rs``), which
       holds every sampled value within 0.25 ps of the full corner, and
       ``sampled_constraint_table_is_judged_by_value``; the two-core CI time
       in the run cost report, section 1
   * - 21
     - Flip-flop hold as a keep-level rule never steers the search, because
       its margin is negative at every offset.
     - medium
     - Hold carries clock-to-Q at most 1.10 × the reference, as built, and so
       prints a margin.
     - ``hold_rule_passes_inside_and_fails_past`` (``tests/constraint.rs``),
       in which only the clock-to-Q limit refuses the failing offset
   * - 22
     - Setup and hold depend on the bench's history: a clocked bench differed
       from the written ``tt_1p20V_125C`` tables by up to 2.5 ps at grid
       points, and the cause was not known.
     - high
     - A clocked history for the bench, and a check of the written tables
       against it. The cause is the time since the last input change, not
       the reset: the floating node net7 of the master latch decays for tens
       of nanoseconds, and the hold of ``sg13g2_dfrbp_1`` moves by 4.6 ps
       between 1 ns and 40 ns. At equal timing the two benches agree within
       0.28 ps, so the tables stay those of the DC start. Against a falling
       clock 10 ns before the edges the written setup and hold miss the
       0.5 ps limit (3.309 ps hold, 0.671 ps setup at ``tt_1p20V_125C``), so
       both are left out of the libraries and listed. The benches of
       ``sg13g2_sdfbbp_1`` and both latches (a latch's state loaded by
       opening its gate) move by 1.3 ps to 10.1 ps at grid points, so their
       setup and hold were not characterised and are listed too.
     - ``setup_and_hold_hold_with_a_later_history_at_two_points`` and
       ``…_at_twelve_points``, ``history_runs``, ``history_runs_of_sdfbbp_1``,
       ``history_runs_of_latches``,
       ``clocked_history_loads_the_state_by_a_clock_cycle``,
       ``gate_history_loads_the_state_by_opening_the_gate`` and
       ``clocked_history_without_a_clocked_way_is_refused``
       (``tests/history.rs``); the probe deck
       ``tests/cases/review/dfrbp_1_floating_node_125c.sp``; the constraint
       datasheet, section 6

8 Review of the constraint search and history as built
======================================================

A helper with no part in the change read the search template, the constraint
deck, the predictions, the clocked history, the ``--leave-out`` option and
their tests, and traced the expected offsets of the search tests through the
template. It ran no simulation. It found the trial limit, the widening, the
regula falsi step with its Illinois correction and half-resolution move, the
margin's sign and the predictions right. Its findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Action
     - Covered by
   * - H1
     - With every setup and hold table left out, the class bound and the
       history check at CI's points judge no value, and fail only when a
       pending row is missing.
     - medium
     - None here. The tables miss the history check and are left out, as the
       rules for a model that misses require. Both checks judge any setup or
       hold table that a later run writes.
     - the pending list's rows of tables left out
   * - H2
     - The tests took any pending row that named the cell as leaving out
       every table of that cell at every corner.
     - low
     - A table counts as left out only on its own cell's row, with its kind
       and corner.
     - ``withheld`` in ``tests/history.rs`` and ``tests/class_bound.rs``
   * - H3
     - The keep-level search test could not see the switch that keeps margins
       out of a keep-level rule, since its model printed no margin there.
     - low
     - The model prints its margins, and the test requires that they were
       printed and that the search still halved.
     - ``keep_level_rule_halves``
   * - H4
     - A comment of the probe deck said that a zero slope leaves the margin
       unmeasured.
     - low
     - Reworded to what the deck does.
     - ``tests/cases/search/probe.sp.j2``
   * - H5
     - ``--leave-out`` accepted a cell whose constraints the run does not
       write, and then did nothing.
     - low
     - Refused.
     - ``leave_out_option_drops_the_named_kind``
   * - H6
     - A prediction beyond the whole bracket gave a lower end above the upper
       one, and widening then tried offsets outside the bracket.
     - low
     - The prediction is taken at the nearer end of the whole bracket.
     - ``prediction_outside_the_whole_bracket_is_taken_at_its_end``
   * - H7
     - The refusal of a short gap quoted the count of changes where it meant
       vector times.
     - low
     - The message gives both counts.
     - ``clocked_history_loads_the_state_by_a_clock_cycle``

9 Review of the latch, age and derate work
==========================================

A helper with no part in the change read the latch rows, the gate history,
the fine search around a seed, the constraint change, ``btikit age``, the
derate module and their tests and documents, at the commit that held the
latch tables of tt_1p20V_125C alone. It ran only fast unit tests and no
ngspice. It found the latch pass rules, the gate history's vectors, the
narrow-pulse deck, the reference guard and the derate's floor and early
derate right. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Action
     - Covered by
   * - J1
     - The documents said that the latch tables were written at both fresh
       corners while only tt_1p20V_125C held them, and the two-corner
       OpenSTA test failed on the missing tables.
     - high
     - typ_1p20V_25C was written next and committed with its cost row.
     - ``sta_carries_the_ratio_into_both_fresh_corners``
   * - J2
     - The aged corner seeded every side state from the table's greatest
       value, so a weaker state would widen far and could reach the trial
       limit.
     - medium
     - Only tables with one side state are seeded from the fresh library.
     - ``aged_search_is_seeded_from_the_fresh_library``
   * - J3
     - The constraint change passed over a side state whose search found
       both ends passing, which could hide a stimulus that no longer
       switches.
     - medium
     - Every side state must give a value. The side states of a table with
       several are first bisected on their own over the whole table, and
       each is then searched around its own value.
     - ``greatest_side_state_is_found_in_either_order``
   * - J4
     - A ±2 ps window around the fresh value cannot hold changes of 2 ps to
       5 ps at the 2.5 ns corners of the tables.
     - medium
     - Each corner is searched around its own written value; the changes
       found reach 8.1 ps (aged library datasheet, section 4).
     - ``recovery_change_holds_against_aged_transients``
   * - J5
     - A table missing from the fresh library was skipped without a word.
     - medium
     - It must stand on the pending list as left out, and the report names
       it.
     - ``left_out_tables_are_found_on_the_pending_list``; the derate
       report, section 5
   * - J6
     - The constraint datasheet claimed for every cell that no single history
       can meet the history check, from runs on ``sg13g2_dfrbp_1`` alone.
     - medium
     - The claim is confined to ``sg13g2_dfrbp_1``.
     - constraint datasheet, section 6
   * - J7
     - ``btikit age`` took the best-ranked law even where the ranking does
       not tell it apart, and accepted a shift of zero.
     - medium
     - It takes the greatest ten-year shift of the laws within the AICc
       margin of the best, and refuses a shift that is not positive.
     - ``undistinguished_ranking_takes_the_greater_shift``,
       ``shift_below_zero_is_refused``
   * - J8
     - The uncommitted aged work depended on files not yet written.
     - medium
     - The aged library, sample, report and Tcl were written before the
       commit that names them, and the derate command pairs both libraries
       before any simulation.
     - CI's ``make check``
   * - J9
     - The latch recovery figure named no run and its edge loosely.
     - low
     - It is measured from the 50 % crossing of GATE_N rising and names the
       test that printed it.
     - constraint datasheet, section 2
   * - J10
     - The gate history's refusal for a data input moved by two inputs had
       no case, and ``Mode::resolution`` was never used.
     - low
     - The case was added and the method removed. The refusal for steps that
       do not hold the opposite state still has no case.
     - ``gate_history_without_a_single_gate_is_refused``
   * - J11
     - The test of a Tcl sourced before linking ignored sta's exit status.
     - low
     - It requires a failing exit.
     - ``sta_refuses_the_tcl_before_link_design``

10 Review of the timed paths, the root and the flow
===================================================

A helper with no part in the change read ``btikit paths`` (its module, deck,
tests, datasheet and report), the root finding of the command line and
``btikit flow`` with its Makefile targets, at the commit that first held the
path report. It ran one OpenSTA session on the written path folder and no
ngspice. It found the flow's library lists equal to the committed generator
lines and endpoint names that begin alike told apart. Its findings are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Action
     - Covered by
   * - K1
     - OpenSTA timed the clock-to-Q arcs from a step, because an ideal clock
       takes no input transition, while the deck ramped the clock; every
       error was about 4 % too early and the report's clock text was false.
     - high
     - The script sets ``set_clock_transition``, each path's clock-pin slew
       must equal it, and the report and datasheet were written again.
     - ``path_holds_at_a_finer_step_and_differs_on_the_opposite_edge``
   * - K2
     - A constrained path would have been read with its capture clock pin
       and required time as path points.
     - medium
     - Reading stops at the first data arrival line.
     - ``constrained_report_reads_the_data_path_only``
   * - K3
     - A damaged line inside the path table was skipped.
     - medium
     - Every line between the table's rule and the arrival must be a pin
       line, times may not fall, and each pin must follow the one before it
       in the mapped netlist.
     - ``garbled_or_missing_sta_report_fails``,
       ``path_with_a_dropped_pin_fails``
   * - K4
     - A glitch on a path net would have given an early arrival.
     - medium
     - Each net must cross its threshold once in its edge's sense.
     - ``glitch_rail_miss_or_opposite_edge_fails``
   * - K5
     - A register storing its pin as ``(D)`` was refused.
     - low
     - The stored pin is the single name of ``next_state``, checked at both
       levels.
     - ``stored_pin_is_read_from_next_state``
   * - K6
     - A register without its data pin connected panicked.
     - low
     - It is an error naming the register.
     - none
   * - K7
     - ``..`` after a link in a given path was folded on the text, not as
       the kernel follows it.
     - low
     - The existing part of a path is resolved through its links.
     - ``given_paths_follow_links``
   * - K8
     - A relative ``PDK_ROOT`` was read from the root after the change of
       folder, a root reached through a link was named as another folder,
       and ``--root`` accepts any folder.
     - low
     - ``PDK_ROOT`` is made absolute first and given paths are compared
       canonically. ``--root`` still accepts a folder that is not a btikit
       repository, because tests give scratch roots; a missing file there
       fails with the root named.
     - ``given_paths_follow_links``,
       ``fit_with_an_empty_root_fails_and_names_the_root``
   * - K9
     - Two datasheets still named the Makefile's library lists.
     - low
     - They name ``src/flow.rs``.
     - constraint and aged library datasheets
   * - K10
     - No case lay just past the 10 % limit, the command's failure with a
       written report had no case, and several parser and mapping cases were
       missing.
     - low
     - Cases at 10.000001 % either way, a library 20 % slow run through
       ``btikit paths``, endpoints that begin alike in both orders, a
       missing design and a pin order unlike the netlist's were added, the
       slow library named from a scratch folder with a relative ``--out``.
       A ``--root`` that is not a repository has no case.
     - ``tests/paths.rs``, ``tests/root.rs``
   * - K11
     - Style: the report's threshold text, the period's rounding in the
       datasheet, the first of equal longest paths, the flow's banner.
     - low
     - Mended.
     - none

11 Review of the pulse-width search and its own index
=====================================================

A helper with no part in the change read the search template with its check
of wider pulses, the search results reader, the pulse-width axis and its
refinement, ``btikit char --reuse`` and their tests, at the commit that first
held them. It drove the search with the model trial of
``tests/cases/search/probe.sp.j2`` and copies of it (eight cases), ran one
ngspice deck to read the printed number format, and ran no cell transient.
Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Action
     - Covered by
   * - L1
     - The control loop prints an offset to six digits, so a value of
       93.0334 ps whose pulse 8 ps wider is printed as 101.033 ps was refused
       as not followed by its wider pulses, and the whole session with it.
       Written values of 93 ps to 94 ps exist on GATE and SET_B.
     - high
     - A wider width is compared with the sum within 6e-6 of it.
     - ``wider_pulse_across_a_decade_holds``,
       ``wider_pulse_lines_are_checked``
   * - L2
     - The trial limit reached inside a restart's narrowing made the reader
       refuse the session (25 trials against a limit of 20).
     - medium
     - The limit is 20 for the first narrowing and for each restart.
     - ``wider_pulse_lines_are_checked``
   * - L3
     - In a search around a seed, as the derate's is, a restart with no
       passing wider pulse ended at the seed's bracket, below the failing
       width, and the bracket came out upside down.
     - medium
     - The restart ends at the whole bracket's passing end, which is tried
       first; a failing width at or beyond it fails the point.
     - ``restart_beyond_a_narrow_bracket_takes_the_whole_bracket_end``
   * - L4
     - With failing bands at 100.5 ps and 101.5 ps above a value of 100 ps,
       the restart began at the first failing width and wrote 100.75 ps,
       below a width seen to fail.
     - medium
     - The restart begins at the widest failing pulse of its round.
     - ``restart_starts_above_the_widest_failing_pulse``
   * - L5
     - ``--reuse`` took the typ_1p20V_25C tables into a tt_1p20V_125C run
       (recovery 129.416 ps against 137.857 ps).
     - high
     - A library of another corner is refused, and the generator line keeps
       that of the library the tables came from.
     - ``library_of_another_corner_is_refused``
   * - L6
     - One failed pulse-width point ended ``btikit grid --constraints
       --pulse`` with nothing written, after every session had run.
     - medium
     - The failed tables are listed in the report and left out of the
       checks, the axis is written from the others, and the command then
       fails. ``btikit char`` still writes no library while a point fails.
     - ``failed_pulse_table_is_listed_and_fails_after_the_axis_is_written``
       starts from a refinement result with one failed table. No test runs
       the refinement that leaves the table out of the checks, or
       ``btikit char`` with a failed point.
   * - L7
     - ``btikit grid --constraints`` dropped the pulse axis's generator line
       and its report subsection, and a garbled committed index reset the
       pulse axis silently.
     - low
     - Both are kept, and a garbled index fails.
     - ``two_axis_refinement_keeps_the_pulse_axis_and_its_subsection``,
       with the report's subsections placed as in
       ``subsection_is_replaced_in_place_or_added``

12 Review of the abort rule, the derate's failed runs and the reuse note
=========================================================================

A helper with no part in the change read the runner's rule for aborts at a
stop, ``run_each`` and its use in the derate, the reuse of pulse widths with
the generator line's note, and the constraint datasheet's claim on the
control loop's six digits, at the commit that first held them. It ran four
single decks (the abort case of ``tests/cases/runner/abort_at_stop.sp``, the
same with the abort in the last transient, that one ended by ``quit``, and a
deck printing ``$&`` values), and no cargo build or test. Its findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Action
     - Covered by
   * - M1
     - An abort was matched against every stop of the deck. Because ngspice
       writes its aborts after every printed line, a transient aborted
       inside its judged window at a time equal to another transient's stop
       would have been taken, and ``meas min`` over its short samples gives
       no error.
     - medium
     - The deck prints the last sample of a transient that ends before the
       end of its judged window, and that line fails the run.
     - ``transient_short_of_its_window_fails``
   * - M2
     - An abort at the stop of the deck's last transient still fails the
       run: ngspice then looks for an analysis in the netlist and exits with
       1.
     - low
     - None. The run fails with its log kept.
     - none
   * - M3
     - The stop was matched within 5e-6 of its value, which accepts one unit
       of the sixth digit and more near a mantissa of 9.9.
     - low
     - Both times are compared as six significant digits.
     - ``abort_just_inside_and_just_past_six_digits_of_a_stop``
   * - M4
     - With ``run_each`` a missing ngspice or a worker folder that cannot be
       prepared gave a derate report with every point failed and no error.
     - medium
     - A folder that cannot be prepared fails the call, and the derate fails
       when no point was compared, after writing its report.
     - ``run_each_keeps_going_past_a_failure`` covers the order of the
       outcomes. No test runs the derate with a failed session.
   * - M5
     - The report's section 5 said that tables were left out above an empty
       list where only points failed.
     - low
     - Each list has its own sentence.
     - none
   * - M6
     - The whole-table bisection of a side state in the derate still used
       ``run_all``, so a failed run there, or one failed point of it, ended
       the command.
     - low
     - It runs with ``run_each``. A failed run or point seeds no fine search
       at that side state and corner, and its points are listed with the
       reason; the side state's other points are still searched.
     - none; no test runs the derate with a failed side state
   * - M7
     - The reuse note named one writer for a kind of table where only some
       tables of it were taken.
     - medium
     - The note gives how many of the kind were taken, and a later note
       names both writers of a kind taken in part.
     - ``generator_note_names_the_writer_of_each_kind``
   * - M8
     - Taking a pulse width because its axis equals the run's does not show
       which version of the check of wider pulses wrote it.
     - low
     - None. The claim holds for the committed libraries, written after the
       last change of that check.
     - none
   * - M9
     - The datasheet said that the six digits touch the derate's values "at
       the longer transitions". Sessions whose vectors end after 1 ns have
       every edge beyond 1 ns.
     - low
     - The datasheet says so.
     - none

13 Review of the documents' scope
=================================

The finding of this review is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Action
     - Covered by
   * - N1
     - No document named the schematic netlists, without layout parasitics,
       and the aged corner was called a worst case.
     - medium
     - Both statements corrected.
     - none
