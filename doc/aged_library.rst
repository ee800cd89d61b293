=====================================
btikit aged library
=====================================

1 Corner
========

The aged corner ``tt_1p20V_125C_bti10y`` is the fresh corner tt_1p20V_125C
(typical models, 1.2 V, 125 °C) after ten years (3.156e8 s) of DC stress at
1.2 V and 125 °C. Every NMOS of a cell carries the PBTI shift ΔVn and every
PMOS the NBTI shift ΔVp, as if every device were under stress all the time.
This is not a bound. A cell held in one state ages only the devices that the
state turns on, and some of its arcs then slow down or speed up more than this
corner gives. Its library is ``liberty/tt_1p20V_125C_bti10y.lib``,
written by ``btikit char`` from the corner's shifted netlists with the same
cells, indices and pass rules as the fresh corners.

2 Shifts
========

``btikit age`` fits the ageing laws to the two M1X logs at 1.2 V, without
drift removal, and evaluates the best-ranked law of each at ten years. Counting
the no-stress drift as ageing is the safe side. It writes
``models/shift_tt_1p20V_125C_bti10y.toml`` with both values, their laws and
their logs. The shifts are given in the following table.

.. list-table::
   :header-rows: 1

   * - Shift
     - Log
     - Law (best by AICc)
     - At ten years
   * - ΔVp (NBTI, PMOS)
     - ``tests/cases/logs/nor_nbti_m1x_1p2v.csv``
     - A·t^n, A = 6.2269e-2 mV, n = 1/6 fixed
     - 1.6248 mV
   * - ΔVn (PBTI, NMOS)
     - ``tests/cases/logs/nand_pbti_m1x_1p2v.csv``
     - A·t^n, A = 1.0594e-1 mV, n = 1/6 fixed
     - 2.7643 mV

The NBTI law ranks first by 1.94 in AICc, less than the margin of 2 at which
the ranking counts as distinguished, so ``btikit age`` takes the greatest
ten-year shift of the laws within that margin of the best. The next law, the
free-exponent power law (n = 0.1607 in the fit report of the log), gives
1.581 mV, so the written value is that of the n = 1/6 law. The end-of-life
value is worked out again from the file's own law text, as A exp(n ln t), and
must equal the written shift to 1e-9 (``end_of_life_shift_by_hand`` in
``tests/age.rs``).

Each device of a written netlist carries a gate-series source ``V<device>_dvth``
of the shift of its type, −2.7643 mV on the NMOS and +1.6248 mV on the PMOS,
with the sign of the threshold shift model. The audit
(``btikit audit --corner tt_1p20V_125C_bti10y`` and
``aged_corner_netlists_pass_the_audit`` in ``tests/aged.rs``) reads each
device's type from its kit model name and requires a source of the file's
value and sign on every device.

3 Library
=========

The aged library was written by ``btikit char --corner tt_1p20V_125C_bti10y
--constraints <CONSTRAINED> --leave-out <LEFT_OUT> -j 8`` (the lists of
``src/flow.rs``), as the char stage of ``btikit flow`` writes it after both
fresh corners. It holds the same cells,
arcs and tables as ``liberty/tt_1p20V_125C.lib``: the delay, slew and
capacitance of all eight cells, and the recovery, removal, non-sequential and
pulse-width tables of the five sequential cells. Their setup and hold tables
are left out at every corner (constraint datasheet, section 6). The
constraint search of each table with one side state starts every point from
the fresh corner's written value, with the bracket of 1 ps half width around
it. A table with several side states keeps the predictions from its
neighbours, because the fresh table holds only the greatest of them. The run
took 1935.2 s on eight cores, of which 1613.6 s were constraints at 6.24
(``sg13g2_dfrbp_1``), 6.24 (``sg13g2_dfrbp_2``), 6.00 (``sg13g2_sdfbbp_1``),
8.15 (``sg13g2_dlhq_1``) and 5.76 (``sg13g2_dllrq_1``) transients a point
(run cost report, section 9). Starting from the fresh values saved no
transients against the fresh corners' 5.6 to 8.3. The ten-year change
exceeds the 1 ps half width at the 2.5 ns corners of the tables (section 4),
where the bracket must widen; the transients were not counted by point.

4 Derates
=========

``btikit derate --corner tt_1p20V_125C_bti10y`` compares the aged library with
the fresh one and writes ``reports/derate_tt_1p20V_125C_bti10y.md`` and
``sta/derate_tt_1p20V_125C_bti10y.tcl``. A delay or slew entry gives the ratio
aged over fresh where its fresh value is above 10 ps. The OpenSTA derate of a
cell takes ``-late`` from its greatest delay ratio and ``-early`` from its
least ratio or 1, whichever is smaller. The derates carry the ageing of this
corner only, not that of a cell aged in one held state. They are given in the
following table, from that run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Least delay ratio
     - Late
     - Early
   * - ``sg13g2_inv_1``
     - 0.9816
     - 1.0272
     - 0.9816
   * - ``sg13g2_nand2_1``
     - 0.9904
     - 1.0187
     - 0.9904
   * - ``sg13g2_nor2_1``
     - 0.9884
     - 1.0497
     - 0.9884
   * - ``sg13g2_dfrbp_1``
     - 1.0022
     - 1.0121
     - 1.0000
   * - ``sg13g2_dfrbp_2``
     - 1.0022
     - 1.0121
     - 1.0000
   * - ``sg13g2_sdfbbp_1``
     - 1.0011
     - 1.0106
     - 1.0000
   * - ``sg13g2_dlhq_1``
     - 1.0011
     - 1.0151
     - 1.0000
   * - ``sg13g2_dllrq_1``
     - 0.9997
     - 1.0143
     - 0.9997

The mean ratio of each delay table lies between 1.0020 and 1.0087, near the
0.2 % to 0.5 % that the plan expects and above it on some tables.
The gates' extremes lie far from their means, from 0.9816 to 1.0497. Where
in the tables they lie was not traced, and their cause was not probed. The
report gives the least, greatest and mean ratio of every delay and slew
table.

Constraints cross zero, so they give no ratio and no derate in the Tcl. Each
constraint table of the fresh library is searched again at both corners at
its four corners and its middle (the ends and middle of a pulse-width
table), to 0.015 ps within ±2 ps of each corner's own written value. The
side states of a table with several are first bisected on their own over
the whole table at each corner. The range of aged minus fresh of each cell
and kind is given in the following table, from the same run (98 points,
pulse widths on their own axis with the check of wider pulses).

.. list-table::
   :header-rows: 1

   * - Cell
     - Kind
     - Points
     - Aged minus fresh (ps)
   * - ``sg13g2_dfrbp_1``
     - recovery, removal
     - 10
     - −4.328 to +4.596
   * - ``sg13g2_dfrbp_1``
     - pulse widths
     - 9
     - −1.548 to +7.706
   * - ``sg13g2_dfrbp_2``
     - recovery, removal
     - 10
     - −4.335 to +4.645
   * - ``sg13g2_dfrbp_2``
     - pulse widths
     - 9
     - −1.542 to +7.941
   * - ``sg13g2_sdfbbp_1``
     - recovery, removal
     - 20
     - −4.609 to +4.649
   * - ``sg13g2_sdfbbp_1``
     - non-sequential setup and hold
     - 10
     - −5.062 to +5.150
   * - ``sg13g2_sdfbbp_1``
     - pulse widths
     - 12
     - −1.472 to +7.311
   * - ``sg13g2_dlhq_1``
     - GATE pulse width
     - 3
     - +0.432 to +8.150
   * - ``sg13g2_dllrq_1``
     - recovery, removal
     - 10
     - −4.241 to +4.423
   * - ``sg13g2_dllrq_1``
     - pulse widths
     - 5
     - −1.406 to +0.650

The greatest changes lie at the 2.5 ns corners of the tables, where they
exceed the plan's estimate of 0.1 ps to 1 ps. The plan centres the second
search on the fresh value; here each corner is searched around its own
written value, because a ±2 ps window around the fresh value would not hold
these changes. The RESET_B pulse width of ``sg13g2_dllrq_1`` at its largest
transition gave no change, because its fresh search failed with both ends of
its bracket passing. The pass region of that pulse is not one interval: the
written 433.728 ps is the lower end of the upper region, and the bracket's
lower end, 431.728 ps, lies below the failing band of about 432.6 ps to
433.55 ps, in the lower region. It stands on the pending list
(``btikit:derate:pulse_widths/tt_1p20V_125C_bti10y``). The setup and hold
tables are not compared, because no library holds them.

5 Checks
========

The checks of the aged corner are given in the following table. Each runs in
CI.

.. list-table::
   :header-rows: 1

   * - Test
     - What it holds
   * - ``aged_corner_netlists_pass_the_audit`` (``tests/aged.rs``)
     - every device of the eight netlists of the aged corner carries the
       shift of its type, by model name, sign and value
   * - ``aged_delays_agree_with_each_shift_alone``
     - one delay arc of each timing type of each cell, at the middle of its
       index, simulated with the fresh netlist and with each shift alone:
       the two changes add up to the characterised change within 10 % of it,
       and each stage of the arc follows the sense of its own edge (the PMOS
       shift moves a rising stage more than a falling one, the NMOS shift a
       falling one more), which for a one-stage arc is the output edge
   * - ``latch_delay_is_set_by_a_stage_of_the_opposite_edge``
     - on D→Q of ``sg13g2_dlhq_1`` the output edge alone misses the sense,
       and under each output edge the stage with the largest change takes
       the edge opposite to Q's and carries the larger change for the shift
       of its own device type
   * - ``recovery_change_holds_against_aged_transients``
     - the recovery change of ``sg13g2_dfrbp_1`` at the middle of its table
       (+0.962 ps) against aged transients outside the search: half the
       change short of the aged value fails, the aged value passes, and the
       fresh value fails, so twice the change or its opposite sign cannot
       pass
   * - ``committed_tcl_matches_the_libraries_and_runs_in_sta`` and the
       OpenSTA tests of ``tests/derate.rs``
     - the committed Tcl is what the libraries give; sourced after linking
       beside the fresh library, beside the kit's library and beside a
       project library that lacks a cell, OpenSTA prints no warning, counts
       the covered instances, and each instance delay equals its fresh
       delay times its derate, in both corners of a two-corner session
   * - ``end_of_life_shift_by_hand`` (``tests/age.rs``)
     - A·t^n worked out from the shift file's own law text at 3.156e8 s
       agrees with the written shift to 1e-9
   * - fault ``aged_unshifted``
     - the netlist writer dropping the shift sources is caught by the audit
       and the second simulation

The stages of an arc are found in the same transients, which write out every
inner net of the cell's kit subcircuit. A net is a candidate when it swings
from within 10 % of one rail to within 10 % of the other and crosses mid-rail
once, between the input's and the output's crossing. The chain is the longest
run of candidates in crossing order in which each net drives the next, by the
gate of a device in the next net's channel-connected group or through a
shared channel, so that a feedback gate hanging off a stage net is no stage.
Taken by crossing order alone, the chain of CLK→Q of ``sg13g2_dfrbp_1`` and
``sg13g2_dfrbp_2`` would take in ``net2``, the slave's feedback gate, which
``net5`` drives beside ``net1``. A stage delay runs from the previous net's
crossing to its own, and the stages of every transient add up to its
measured delay within 1 fs. The two output edges of an arc must pass the
same nets. A stage whose net rises under one edge and falls under the other
is judged on its own edge, and a clock buffer, which takes the same edge
under both, is not judged. Clear and preset arcs are timed on one output
edge, so they have no sense to judge.

In the second simulation the two shifts alone added up to the characterised
change within 0.7 % at all 28 edges, the worst on the rising output of
``sg13g2_inv_1``, and the sense by stage held on all ten arcs timed on both
edges (``cargo test --release --locked --test aged``, run in this change).
On D→Q of both latches the output edge alone misses, because the first
stage, ``Db``, falls when Q rises. The stages of D→Q of ``sg13g2_dlhq_1`` at
476.0 ps and 17.32 fF are given in the following table, in picoseconds.

.. list-table::
   :header-rows: 1

   * - Stage
     - Q rising: fresh
     - PMOS alone
     - NMOS alone
     - Q falling: fresh
     - PMOS alone
     - NMOS alone
   * - ``Db``
     - 99.21 (falling)
     - −0.3341
     - +1.3550
     - 91.36 (rising)
     - +0.7636
     - −0.6548
   * - ``qint``
     - 92.23 (rising)
     - +0.3755
     - −0.0128
     - 78.57 (falling)
     - −0.0119
     - +0.6309
   * - ``qint_b``
     - 46.56 (falling)
     - +0.0249
     - +0.2660
     - 41.61 (rising)
     - +0.1220
     - +0.0415
   * - Q
     - 76.66 (rising)
     - +0.2214
     - +0.0136
     - 71.16 (falling)
     - +0.0203
     - +0.3676

Sign-off's arcs check re-simulates the aged tables at its
points, but its 5 % bound cannot see a change of 0.2 % to 1 %.
