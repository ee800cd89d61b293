=====================================
btikit flip-flop and latch constraints
=====================================

1 Constraint groups
===================

Setup, hold, recovery, removal, non-sequential and pulse-width checks of the
three flip-flops and the two latches are found by bisection on the offset
between the constrained and the related edge, as the plan gives them in its section on setup, hold,
recovery, removal and pulse width. Each is described in ``cells/<cell>.toml``
as a ``[[constraint]]`` with its pin, related pin, Liberty ``timing_type`` and
the side states to try. The groups of each cell are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Related pin
     - timing_type
     - Tables
     - Side states
   * - ``sg13g2_dfrbp_1``, ``sg13g2_dfrbp_2``
     - D
     - CLK
     - ``setup_rising``, ``hold_rising``
     - rise and fall
     - RESET_B high
   * -
     - RESET_B
     - CLK
     - ``recovery_rising``, ``removal_rising``
     - rise
     - D high
   * -
     - CLK
     - CLK
     - ``min_pulse_width``
     - rise (high pulse), fall (low pulse)
     - D high and D low
   * -
     - RESET_B
     - RESET_B
     - ``min_pulse_width``
     - fall (low pulse)
     - CLK low and CLK high, D low
   * - ``sg13g2_sdfbbp_1``
     - D, SCD
     - CLK
     - ``setup_rising``, ``hold_rising``
     - rise and fall
     - the input selected by SCE, the other data input at both levels
   * -
     - SCE
     - CLK
     - ``setup_rising``, ``hold_rising``
     - rise and fall
     - D and SCD at opposite levels, both ways
   * -
     - RESET_B, SET_B
     - CLK
     - ``recovery_rising``, ``removal_rising``
     - rise
     - the other asynchronous input released, D at the level the clock loads
       against the asserted one
   * -
     - SET_B
     - RESET_B
     - ``non_seq_setup_rising``, ``non_seq_hold_rising``
     - rise
     - CLK, D, SCD and SCE low
   * -
     - CLK, RESET_B, SET_B
     - itself
     - ``min_pulse_width``
     - as for ``dfrbp_1``
     - as for ``dfrbp_1``
   * - ``sg13g2_dlhq_1``
     - D
     - GATE
     - ``setup_falling``, ``hold_falling``
     - rise and fall
     - none (D and GATE are its only inputs)
   * -
     - GATE
     - GATE
     - ``min_pulse_width``
     - rise (high pulse)
     - D high and D low
   * - ``sg13g2_dllrq_1``
     - D
     - GATE_N
     - ``setup_rising``, ``hold_rising``
     - rise and fall
     - RESET_B high
   * -
     - RESET_B
     - GATE_N
     - ``recovery_rising``, ``removal_rising``
     - rise
     - D high
   * -
     - GATE_N
     - GATE_N
     - ``min_pulse_width``
     - fall (low pulse)
     - D high and D low, RESET_B high
   * -
     - RESET_B
     - RESET_B
     - ``min_pulse_width``
     - fall (low pulse)
     - GATE_N high, D low

The committed libraries hold, at both fresh corners, the recovery, removal
and pulse-width tables of ``sg13g2_dfrbp_1``, ``sg13g2_dfrbp_2`` and
``sg13g2_dllrq_1``, the recovery, removal, non-sequential and pulse-width
tables of ``sg13g2_sdfbbp_1`` and the GATE pulse width of ``sg13g2_dlhq_1``
(section 5). No setup or hold table is written. Those of the two ``dfrbp``
flip-flops miss the history check and are left out. Those of
``sg13g2_sdfbbp_1`` and of both latches were not characterised, because
their benches miss the same check at grid points before any table is
written (section 6). Each cell stands on the pending list with its measured
error. ``btikit char`` writes the constraints of the whole cells that
``--constraints`` names, less the kinds that ``--leave-out`` names. The
``CONSTRAINED`` list of ``src/flow.rs`` names the five cells, and its
``LEFT_OUT`` list their setup and hold kinds; the char stage of ``btikit
flow`` passes both.

A table holds the greatest value over its side states. The constrained
edges of each group are those that the ff or latch group decides: a passing
and a failing offset must leave Q at different levels, so the rising pulse of
RESET_B, for example, has no table, nor has a low pulse on the open gate of
``sg13g2_dlhq_1``. SET_B released before RESET_B hands Q to
the reset, which ``non_seq_setup_rising`` times, and SET_B released after
RESET_B keeps Q high, which ``non_seq_hold_rising`` times.

2 Pass rules
============

The ff or latch group gives, for each check, the state before the two
edges, the output level of a passing offset, and the edge whose crossing
launches the output. The judged output is Q. The rules are given in the
following table, where the reference is the delay from the launching edge
with the two edges 2 ns apart. The closing edge of a latch is GATE falling
on ``sg13g2_dlhq_1`` and GATE_N rising on ``sg13g2_dllrq_1``.

.. list-table::
   :header-rows: 1

   * - Check
     - Offset swept (larger passes)
     - An offset passes when
   * - setup, recovery
     - constrained edge before the clock edge
     - Q takes the clocked value with clock-to-Q at most 1.10 × reference, and
       keeps it
   * - hold
     - data change after the clock edge
     - Q takes the value captured before the change with clock-to-Q at most
       1.10 × reference, and keeps it
   * - removal
     - release after the clock edge
     - Q keeps the reset or set level
   * - non-sequential setup
     - SET_B release before RESET_B release
     - Q falls with SET_B-to-Q at most 1.10 × reference, and keeps the level
   * - non-sequential hold
     - SET_B release after RESET_B release
     - Q keeps the set level
   * - pulse width
     - width between the two 50 % crossings
     - Q switches with delay at most 1.10 × reference, and keeps its level
   * - latch setup
     - D edge before the closing edge
     - Q follows D with D-to-Q at most 1.10 × reference, and keeps it after
       closing
   * - latch hold
     - D change after the closing edge
     - Q keeps the level captured before the change
   * - latch recovery (``dllrq_1``)
     - RESET_B release before the closing edge
     - Q rises to D with RESET_B-to-Q at most 1.10 × reference, and keeps it
       after closing
   * - latch removal (``dllrq_1``)
     - RESET_B release after the closing edge
     - Q keeps the reset level

"Takes" means that Q lies past 50 % from 1.10 reference delays after the
launching edge to the end of the transient. "Keeps" means that Q lies within
10 % of VDD of its rail from two reference 50-to-90 % times after that
deadline to the end, or, for a rule that keeps a level, from the start of the
first ramp to the end. The transient ends 1 ns after the last ramp or the
keeping window, whichever is later.

A latch's Q already follows D while its gate is open, so its hold launches
no edge and keeps a level, as removal does. Its recovery is taken against the
closing edge, and the whole bracket reaches 2 ns past it. At typ_1p20V_25C a
release of RESET_B up to 27.2 ps after the 50 % crossing of GATE_N rising
(both transitions 63.4 ps) still raises Q within 1.10 reference delays, as
``latch_recovery_rule_passes_inside_and_fails_past`` printed it in this
change's test runs, so the recovery of ``sg13g2_dllrq_1`` is negative
there.

3 Testbench and search
======================

The deck template is ``decks/constraint.sp.j2``. The inputs follow the
shortest run of single-input changes from a DC point with the state fixed to
the levels before the two edges and the state that the rule needs, as the
delay benches do. The edges are straight ramps whose time between the
header's slew thresholds equals the index transition. For a pulse narrower
than its ramps, both ramps keep their slope and meet at a 0.1 ps top, so
that their 50 % crossings lie the width apart (an earlier form that centred
the top by stretching the falling ramp put them 0.055 ps too far apart on
the GATE pulse of ``sg13g2_dlhq_1``). Q carries 1 fF
and Q_N is unloaded. The maximum step is 5 ps. A step four times finer moved
no constraint of ``sg13g2_dfrbp_1`` by more than 0.25 ps at a fast and a slow
point of each kind (``constraint_step_is_converged_at_every_kind``, run
outside CI, worst 0.248 ps for the CLK pulse at 18.6 ps), while in a trial run
at a 10 ps step the finer step moved the hold at 1.62 ns and 0.74 ns by
0.98 ps.

One ngspice session searches one whole table, at one side state and one
constrained edge, in a ``.control`` loop. The rows of the table (one related
transition each) run in ascending order, and each row runs its constrained
transitions in ascending order. Tables and side states run in parallel, one
ngspice process and thread each. The search template is
``decks/search.sp.j2``, and the constraint deck runs its trial, one transient
at a given offset, inside it.

A point first runs its reference, for a rule with a delay limit. It is then
predicted from its neighbours, as given in the following table.

.. list-table::
   :header-rows: 1

   * - Point
     - Prediction
   * - first point of the table
     - none: the search starts from the whole bracket
   * - first row, second point
     - the point before it
   * - first row, later points
     - the line through the two points before it
   * - later rows, first point
     - the line through the same point of the two rows before (the point
       above it in the second row)
   * - later rows, later points
     - the plane through the point before it in its row and the same two
       points of the row before
   * - seeded point
     - its seed (a written value, for the class bound)

A prediction that needs a point whose search failed is not made, and the point
starts from the whole bracket. Otherwise the bracket is centred on the
prediction, taken at the nearer end of the whole bracket where it lies
outside it, with a half width of 1 ps. When both of its ends pass, the lower
end becomes the new passing end and the lower end moves down, doubling its
distance from the prediction, and when both fail the upper end moves up in the
same way. The ends stop at the whole bracket (−2 ns to 2 ns, 1 ps to 2 ns plus
the ramp for a pulse). If the whole bracket then still gives two passing or
two failing ends, the point fails with that reason and no value is written. A
passing lower end with a failing upper end sends the search to the whole
bracket once, and fails the point there.

Every trial of a rule with a delay limit prints its margin, 1.10 times the
reference less the delay from the launching edge to the output's last 50 %
crossing. The crossing is taken from the samples of the transient, because a
failed ``meas`` would stop the run, and a trial whose output ends on the wrong
side of 50 % has no margin. The bracket is narrowed by regula falsi on the
margins of its two ends, with the Illinois correction: an end that stays in
place for a second step in a row has its margin halved. After the first step,
each step moves on by half the resolution towards the end that the last trial
left in place, so that a step which lands just beside the boundary closes the
bracket with the next trial. The search halves the bracket in place of a
regula falsi step when an end has no margin, when a margin's sign disagrees
with its trial's verdict (a passing trial with a negative margin), when the
step would land on or outside an end, and for every rule that only keeps a
level (removal and the non-sequential hold), which gives no margin. It stops
when the bracket is at most 0.25 ps wide and writes the passing end. A point
fails after 20 trials, and also when its output did not start from its known
level or its reference does not switch and keep its level. A reference whose
output does not start low and reach its band is failed without a ``meas``,
so that a point whose gate never opens, for example, fails with that reason
and not with a failed run. A session whose every point fails before its first
trial prints no trial line, and a point with a value must show its last
bracket tried.

A pulse width holds only where every wider pulse passes too, which the
search of a boundary cannot know. Once a pulse-width point has converged, it
therefore runs pulses 0.5, 1, 1.5, 2, 4 and 8 ps wider than its value. When
all pass, the value is written. When one fails, the search goes on between
the first failing width and the next wider one that passes (or the passing
end of the whole bracket, where none does), by halving, and the wider pulses
are run again above the new value. After two such restarts a failing wider
pulse fails the point, because its pass region is then not one interval.
Each restart's narrowing has the limit of 20 trials of its own. The steps of
0.5 and 1.5 ps are added to the 1, 2, 4 and 8 ps of the plan because the
failing band of the RESET_B pulse of ``sg13g2_dllrq_1`` at 2.5074 ns
(tt_1p20V_125C, about 432.6 ps to 433.55 ps) lay between the pulses 1 and
2 ps wider than a value of 431.570 ps found from the whole bracket, so the
plan's steps alone passed it. With the added steps that point restarts once
and writes 433.570 ps, and fixed widths of 433.070 ps (fail), 433.570 ps and
the six wider pulses (pass) agree with it
(``pulse_search_restarts_above_a_failing_band``). A failing island narrower
than the spacing of the wider pulses (0.5 ps up to 2 ps, then 2 ps and 4 ps)
can still lie between them unseen. The derate's search around a written
value runs the same check.

ngspice can abort a transient at its own stop time with "timestep too
small". In the derate run of tt_1p20V_125C_bti10y one wider pulse of the
RESET_B pulse width of ``sg13g2_sdfbbp_1`` (346.0 ps, side state 1) stopped
so at 2.3772 ns, with its last sample at the stop, while the same trial
stopped at 2.37719 ns, 2.37721 ns or 2.3773 ns, or run with a 1 ps step, ran
through (``tests/cases/runner/abort_at_stop.sp``). Such an abort loses no
sample, and the judged windows end 0.37 ps before the stop. The deck prints
the stop of each transient as tran receives it, and the runner takes an
abort whose time equals one of these stops to the six digits that ngspice
prints, one for each "tran simulation(s) aborted" line
(``real_abort_at_the_stop_is_read_with_its_samples``). ngspice writes its
aborts after every printed line, so an abort cannot be paired with its own
transient, and the deck also prints the last sample of any transient that
ended before its judged window did, which fails the run
(``transient_short_of_its_window_fails``). Any other abort fails the run, and
so does an abort in the deck's last transient, after which ngspice looks for
an analysis in the netlist and exits with an error.

The control loop hands every time to the netlist through ``$&``, which
prints six significant digits. Every edge time beyond 1 ns is thus placed to
10 fs, which covers every edge of a session whose vectors end after 1 ns,
and a stop time such as 2.3772036 ns becomes 2.3772 ns. The 0.25 ps
resolution of the tables is 25 times that step. The derate's 0.015 ps search
(btikit aged library, section 4) is only 1.5 times it, so its values carry up
to about 10 fs from the rounding of two edges.

The search was measured against the whole-bracket bisection that it replaced
on the first three rows of the setup table of rising D and the hold table of
falling D of ``sg13g2_dfrbp_1`` at typ_1p20V_25C (a trial run of 102 points,
not committed). The move by half the resolution took the average from 7.76 to
6.29 transients a point on setup and from 6.96 to 6.55 on hold, with every
value within 0.25 ps of the one found without it. The first row is predicted
from lines alone, so the later rows cost less (section 5).

4 Index
=======

The constraint tables share one index, ``models/index_constraint.toml``.
Setup, hold, recovery, removal and non-sequential tables are indexed by the
constrained pin's transition and the related pin's transition, and
pulse-width tables by the pin's own transition on an axis of their own
(section 4.1), so that they take their own Liberty template. The two-axis
index was written by
``btikit grid --constraints --corner tt_1p20V_125C --rounds 4 --cells
sg13g2_dfrbp_1`` (6863.7 s on seven workers, 456 sessions). It started from
five geometric points a side, 18.6 ps to 2.5074 ns, and split every interval
that held a midpoint more than 1.5 ps from the simulated value. The rounds
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Round
     - Index (constrained by related)
     - Midpoints
     - Beyond 1.5 ps
   * - 1
     - 5 × 5
     - 348
     - 233 (worst 23.8 ps)
   * - 2
     - 8 × 8
     - 987
     - 350
   * - 3
     - 14 × 12
     - 2757
     - 83
   * - 4
     - 17 × 13
     - 3672
     - none (worst 1.493 ps)

The written index thus has 17 constrained and 13 related transitions, and
every midpoint of ``sg13g2_dfrbp_1``'s tables lies within 1.5 ps of direct
bisection at tt_1p20V_125C. Against the eight-point index, the constrained
axis gained points at 0.102, 0.178, 0.281, 0.346, 0.606, 0.957, 1.179, 1.400
and 2.065 ns, and the related axis at 0.102, 0.346, 0.606, 1.179 and
2.065 ns. The index was refined on
``sg13g2_dfrbp_1`` at one corner, as the delay indices are. It was checked
on the written recovery, removal and pulse-width tables of both latches at
tt_1p20V_125C (``btikit grid --constraints --check`` with those tables
selected, 1525.3 s on four workers beside the typ_1p20V_25C library run).
Of 1256 midpoints, 1254 lay within 1.5 ps, and the two that missed were
pulse widths, which now take their own axis. The two-axis index was not
checked at typ_1p20V_25C, nor on the tables of the other two flip-flops;
the class bound (section 5) judges the written setup and hold tables between
points at both corners. The rounds and the worst midpoint of each table are
in ``reports/grid.md``, section 5.

4.1 Pulse-width axis
--------------------

The pulse-width axis was refined over both fresh corners together by
``btikit grid --constraints --pulse`` (3548.3 s on eight workers, 150
sessions), starting from the 17 points of the constrained axis. Every
pulse-width table of every side state of the five sequential cells was
searched, with the check of wider pulses of section 3, on the axis and at
the midpoint of every interval at typ_1p20V_25C and tt_1p20V_125C, and an
interval was split where a midpoint lay more than 1.5 ps from interpolation
at either corner. The rounds are given in the following table.

.. list-table::
   :header-rows: 1

   * - Round
     - Points
     - Midpoints, both corners
     - Beyond 1.5 ps
   * - 1
     - 17
     - 416
     - 17
   * - 2
     - 22
     - 546
     - 2
   * - 3
     - 23
     - 572
     - none

The axis gained points at 41.0, 52.2, 120.7, 248.5, 411.0 and 846.6 ps. The
worst midpoint of the last round is the RESET_B pulse of
``sg13g2_sdfbbp_1`` at 82.5 ps and typ_1p20V_25C, 1.500 ps from
interpolation, and the GATE_N and GATE pulses that missed by 2.970 ps and
2.301 ps on the constrained axis now lie within 1.302 ps and 0.970 ps. The
run searched 2250 points (1650, 500 and 100 in its rounds) and no point
failed. Of the session logs of the first round, 41 of 50 were read while the
run went on: in those a wider pulse failed once in the CLK pulse table of
``sg13g2_dfrbp_2`` and twice in the RESET_B pulse table of
``sg13g2_dllrq_1``, both at typ_1p20V_25C, and each failure restarted its
point, which then passed. The other logs
were not kept by the runner and were not read.

5 Results
=========

The tables of ``sg13g2_dfrbp_1`` were characterised on the 17 × 13 index by
``btikit char --corner CORNER --constraints sg13g2_dfrbp_1 -j 8`` at both
fresh corners with the search of section 3, and are in the committed
libraries. The runs are given in the following table, on eight cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sessions
     - Points
     - Transients a point
     - Wall time of the constraints
   * - typ_1p20V_25C
     - 12
     - 1428
     - 6.04
     - 897.0 s
   * - tt_1p20V_125C
     - 12
     - 1428
     - 5.95
     - 885.8 s

The bisection that the search replaced took 11.1 transients a point and
1729.0 s at tt_1p20V_125C. Every value of the new tables lies within 0.25 ps
of that bisection's but two at typ_1p20V_25C, 0.256 ps and 0.281 ps away,
which stand on the pending list
(``constraint_tables_agree_with_the_earlier_search``, outside CI). Sign-off's
reference check puts the tables 5.8315 % from the kit's typical tables at the
median (``signoff run signoff/bti.toml --only
liberty,arcs,reference,goals,logic``, goal at most 25 %). In the same run the
arcs check passed all 382 items, among them one setup, hold, recovery,
removal and pulse-width point of each ``sg13g2_dfrbp_1`` table at both
corners. At each, the cell worked at the point that sign-off's check sets,
7 ps to 22 ps on the safe side of the written value, and was disturbed 30 %
short of it. These figures are those of the libraries with all nine tables.
The setup and hold tables were then left out (section 6) and both libraries
written again with ``--leave-out sg13g2_dfrbp_1:setup_rising
sg13g2_dfrbp_1:hold_rising`` (run cost report, section 7), and their other
tables came out value for value as before. On those libraries the same
sign-off run gave 5.2238 % at the median, and the arcs check passed all 374
items.

The committed libraries were then written with the tables of all three
flip-flops but their setup and hold (run cost report, section 7). At
tt_1p20V_125C ``sg13g2_dfrbp_1`` took 5.97 transients a point,
``sg13g2_dfrbp_2`` 5.98 and ``sg13g2_sdfbbp_1`` 6.01, and at typ_1p20V_25C
6.10, 6.08 and 6.09. The tables of ``sg13g2_dfrbp_1`` came out value for
value as before. On the committed libraries the same sign-off run gives
7.5693 % at the median, and the arcs check passes all 400 items, among them
one point of each recovery, removal, non-sequential and pulse-width table of
the three flip-flops at both corners, noting the setup and hold arcs of the
three as left out.

The class bound was run at all six of its points at both corners
(``cargo test --release --locked --test class_bound -- --include-ignored``,
on the libraries of the search's two runs above),
with 48 setup and hold values. Its results are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Points
     - Worst difference from the written value
     - Where
   * - all six, typ_1p20V_25C
     - 1.25 ps
     - setup, D falling, at 1203.7 ps and 877.1 ps
   * - all six, tt_1p20V_125C
     - 1.00 ps
     - setup, both edges, at 1203.7 ps and 877.1 ps, and at 30.1 ps and
       41.7 ps
   * - CI's two, both corners
     - 0.50 ps
     - setup, D falling, at 2301.9 ps and 2222.2 ps

The figures are those of the setup and hold tables written by the search,
before they were left out (section 6), and equal those of the tables of the
earlier bisection. The class figure is 1.25 ps against the 2 ps bound. On
the earlier eight-point index the same points gave 5.75 ps, so those tables
were not committed. ``sg13g2_dfrbp_2``'s tables on the eight-point index
missed the bound with ``sg13g2_dfrbp_1``'s, and were not characterised on
the refined index. The cell is written without constraint groups and stands
on the pending list. With the setup and hold tables of ``sg13g2_dfrbp_1``
left out as well, the class bound finds no table written: the CI test
requires each table that it does not find to stand on the pending list, and
judges none.

6 State before the edges
========================

The bench loads the state before the two edges from a DC point at which the
state is forced, and for the D checks of ``sg13g2_dfrbp_1`` releases RESET_B
0.42 ns before the timed edges. A flip-flop in use is loaded by its clock
instead, so a second bench loads the same state by a clock cycle: the opposite
value captured by a rising clock edge, the clock back low, D moved to its
level before the edges where the check needs it, and the timed edges a gap
after the falling clock (``clocked_history`` in ``src/storage.rs``, gap 1 ns).
RESET_B stays released throughout. The history is found from the ff group by
a search from DC points at which the levels leave the state open, through
changes that never assert clear or preset, and a cell whose group gives no
clocked way to the state is refused.

At the six grid points at which the plan's review found the written tables
and its own clocked bench apart by up to 2.5 ps, the two benches of this
project agree within 0.28 ps, as given in the following table
(``history_runs`` in ``tests/history.rs``, outside CI, at tt_1p20V_125C,
128.7 s on two cores).
The written tables therefore stay those of the DC start.

.. list-table::
   :header-rows: 1

   * - Table
     - D, CLK transition (ns)
     - DC start (ps)
     - Clocked, 1 ns (ps)
   * - hold, D falling
     - 2.0645, 2.0645
     - −190.243
     - −190.383
   * - hold, D falling
     - 2.5074, 1.6216
     - −246.948
     - −247.098
   * - hold, D falling
     - 0.3460, 0.1397
     - −88.909
     - −89.191
   * - hold, D rising
     - 2.5074, 1.6216
     - −260.810
     - −260.810
   * - setup, D falling
     - 2.0645, 0.7359
     - 378.750
     - 378.750
   * - setup, D rising
     - 2.5074, 0.4760
     - 413.737
     - 414.020

The difference that the review found comes from the time between the last
input change and the timed edges, and not from the way the state was loaded.
Runs that change that time alone move both benches alike, as given in the
following table (the same test).

.. list-table::
   :header-rows: 1

   * - History
     - Hold, D falling, 2.0645 ns both (ps)
     - Setup, D rising, 2.5074 and 0.4760 ns (ps)
   * - DC start, as written (release 0.42 ns before)
     - −190.243
     - 413.737
   * - DC start, edges 1 ns later
     - −190.938
     - 413.737
   * - DC start, edges 3 ns later
     - −191.811
     - 413.737
   * - DC start, edges 10 ns later
     - −193.187
     - 413.875
   * - clocked, falling clock 1 ns before
     - −190.383
     - 414.020
   * - clocked, falling clock 3 ns before
     - −191.381
     - 414.020
   * - clocked, falling clock 10 ns before
     - −192.863
     - 414.014
   * - clocked, falling clock 40 ns before
     - −194.841
     - 414.005

The hold moves by 4.6 ps between 1 ns and 40 ns and has not settled at
40 ns, while the setup moves by less than 0.3 ps. The cause is node net7 of
the master latch, between the PMOS devices XP5 (gate net4) and XP6 (gate
clkneg). With D high and CLK low both are off, so net7 floats. The change of
net4 couples it above VDD, and it then decays by leakage. When CLK rises, XP6
turns on and shares that charge with net6, which the hold of falling D
depends on. The probe deck ``tests/cases/review/dfrbp_1_floating_node_125c.sp``
holds both histories side by side at tt_1p20V_125C. It printed net7 at
1.323 V, 1.281 V, 1.234 V, 1.184 V and 1.162 V at 2, 4, 11, 41 and 100 ns in
the clocked history, and within 0.023 V of these in the DC start.

A written value therefore holds for one time since the last clock edge only.
The history check compares the written tables with the clocked bench whose
falling clock lies 10 ns before the edges, at twelve points of each fresh
corner: the six above and six off the grid in both axes, two of them in the
last interval of both (``setup_and_hold_hold_with_a_later_history_at_twelve_points``,
outside CI, limit 0.5 ps, run in 79.5 s on four cores on the libraries of the
search's two runs in section 5, before their setup and hold tables were left
out). Its worst differences are given in the following table.

.. list-table::
   :header-rows: 1

   * - Table
     - tt_1p20V_125C
     - typ_1p20V_25C
   * - hold
     - 3.309 ps (D falling, 2.5074 and 1.6216 ns)
     - 2.000 ps (the same point)
   * - setup
     - 0.671 ps (D rising, 2.3019 and 2.2222 ns)
     - 0.750 ps (the same point)

Both miss the limit, so the setup and hold tables of ``sg13g2_dfrbp_1`` are
left out of both fresh libraries (``LEFT_OUT`` in ``src/flow.rs``,
``btikit char --leave-out``) and stand on the pending list with these errors.
The setup misses only off the grid, where the interpolation of the table
adds to the history: at the grid points the setup differs by at most
0.26 ps at tt_1p20V_125C and 0.50 ps at typ_1p20V_25C. The CI test ``…_at_two_points`` judges one hold and one setup point at
both corners, and finds both tables left out and listed.

``sg13g2_dfrbp_2`` has the same master latch. At the six grid points its
hold moves by up to 3.232 ps at tt_1p20V_125C and 2.206 ps at typ_1p20V_25C
when the falling clock lies 10 ns before the edges
(``history_runs_of_dfrbp_2``, outside CI, 243.7 s on two cores), and a
written table holds the bench as written within 0.25 ps there. Its setup
tables were written in a trial run to a scratch library (``btikit char
--cells sg13g2_dfrbp_2:CLK:setup_rising.D.rise:setup_rising.D.fall --out``
a scratch path, 875.9 s and 880.2 s of constraints on three cores at the two
corners, not committed) and judged at the six setup points of the check with
its code: they missed by 0.645 ps at tt_1p20V_125C and 0.669 ps at
typ_1p20V_25C, both off the grid. Its setup and hold tables are therefore
left out too, and both cells stand on the pending list with these errors.

``sg13g2_sdfbbp_1`` was probed before its 24 setup and hold sessions were
run, with D on the functional path (SCD and SCE low) at the same six grid
points (``history_runs_of_sdfbbp_1``, outside CI, 8 workers). A latch's
state before its setup and hold is set through the open gate, so its bench
starts from a DC point with the gate open, and its second bench holds the
opposite value with the gate closed, moves D back and opens the gate 10 ns
before the timed edges (``gate_history`` in ``src/storage.rs``). Both latches
were probed so at six grid points each (``history_runs_of_latches``, outside
CI, 8 workers). The worst moves of the bench's own value are given in the
following table. No table was written, so interpolation adds nothing.

.. list-table::
   :header-rows: 1

   * - Cell and check
     - tt_1p20V_125C
     - typ_1p20V_25C
     - Where (transitions in ns)
   * - ``sg13g2_sdfbbp_1`` setup
     - 10.092 ps
     - 7.158 ps
     - D falling, 2.0645 and 0.7359
   * - ``sg13g2_sdfbbp_1`` hold
     - 2.374 ps
     - 1.327 ps
     - D falling, 2.5074 and 1.6216
   * - ``sg13g2_dlhq_1`` setup
     - 2.231 ps
     - 6.003 ps
     - D falling, 2.5074 and 0.4760
   * - ``sg13g2_dlhq_1`` hold
     - 1.709 ps
     - 7.325 ps
     - D rising, 2.5074 and 1.6216
   * - ``sg13g2_dllrq_1`` setup
     - 1.697 ps
     - 5.471 ps
     - D rising, 2.0645 and 0.7359
   * - ``sg13g2_dllrq_1`` hold
     - 2.197 ps
     - 7.080 ps
     - D falling, 2.0645 and 2.0645

Every cell misses the 0.5 ps limit by a factor of 2 to 20, so none of their
setup and hold tables was characterised, and each cell stands on the pending
list with these errors. The latches move further at 25 °C than at 125 °C,
where leakage is higher, and with the gate opened 10 ns before their setup
is lower and their hold higher than from the DC start. That is the pattern of
a node still settling after the gate edge, as net7 does in the flip-flop, but
the latches' internal nodes were not probed.

On ``sg13g2_dfrbp_1`` the check as the plan gives it cannot be met by any
single characterised history: its hold moved by 4.6 ps between a falling
clock 1 ns and 40 ns before the edges (``history_runs``), so a clocked
history, which the plan puts in place of a failing DC start, differs from
the 10 ns bench unless its own gap is near 10 ns, and off the grid the
interpolation error of the refined index (up to 1.25 ps by the class bound)
adds to that. The other four cells were compared only between their DC start
and the 10 ns history, so for them this is not shown. The check judges all
five cells, and finds every table of theirs left out and listed.

7 Tests
=======

The tests of the constraint part are given in the following table. Each runs
in CI unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Test
     - What it holds
   * - ``setup_rule_passes_inside_and_fails_past``, ``hold_rule_…``,
       ``recovery_rule_…``, ``removal_rule_…``, ``clock_pulse_rule_…``,
       ``reset_pulse_rule_…`` (``tests/constraint.rs``)
     - one case per flip-flop row on ``sg13g2_dfrbp_1`` at 63.4 ps: the
       point is bisected, and transients 1 ps past the failing end of its last
       bracket and 1 ps inside the written value are run again with their
       waveforms. The control loop and the rule judged from the waveforms
       must both fail the first and pass the second, and the dumped edges must
       lie the offset apart within 0.02 ps. Past the hold, Q still reaches the
       captured value, so only the clock-to-Q limit refuses it. The setup case
       is the comparison of one setup value with a second simulation
   * - ``scan_flip_flop_rows_pass_inside_and_fail_past``
     - the same for ``sg13g2_sdfbbp_1``: SET_B against RESET_B both ways,
       SET_B recovery, and SCE storing a one
   * - ``latch_setup_rule_passes_inside_and_fails_past`` (both edges of D),
       ``latch_hold_rule_…`` (both edges), ``latch_gate_pulse_rule_…``,
       ``latch_recovery_rule_…``, ``latch_removal_rule_…``
     - the same for the latch rows on ``sg13g2_dlhq_1`` and the recovery and
       removal of RESET_B against GATE_N rising on ``sg13g2_dllrq_1``; the
       latch setup case is a second comparison of a setup value with a second
       simulation
   * - ``latch_setup_whose_gate_never_opens_fails_the_point``,
       ``point_without_trials_fails_with_its_reason``
     - a setup deck of ``sg13g2_dlhq_1`` with GATE held low fails its point
       with the reason that the reference does not switch and keep its
       level, and gives no value; a session whose point failed before its
       first trial is read with that reason, and a point with a value but no
       trials fails
   * - ``latch_rows_have_their_order_and_launch``
     - each latch row has its expected starting level, passing level and
       launching edge; a latch hold and removal launch none, and a low pulse
       on an open gate has no table
   * - ``bracket_whose_ends_both_pass_fails_the_point``,
       ``bracket_whose_ends_both_fail_fails_the_point``
     - a whole bracket with one end moved fails its point with its reason and
       gives no value
   * - ``constraint_step_is_converged`` (CI: setup at 18.6 ps, hold at
       1.62 ns and 0.74 ns, RESET_B pulse at 18.6 ps);
       ``constraint_step_is_converged_at_every_kind`` (outside CI: a fast
       and a slow point of each kind)
     - a step four times finer moves no constraint by more than 0.5 ps
   * - ``last_bracket_gives_the_passing_end`` and five more result tests
     - a bracket wider than 0.25 ps, an end that was not tried, a pass flag
       other than 1 or 0, a missing line and a failing status each fail
   * - ``constraint_description_faults_are_refused``,
       ``removal_without_a_data_change_is_refused``,
       ``flip_flop_rows_have_their_order_and_launch``
     - descriptions that name the wrong pins, leave an input open, give no
       decided edge or an unknown type fail, and each row has its expected
       starting level, passing level and launching edge
   * - ``setup_and_hold_meet_the_class_bound_at_two_points``
       (``tests/class_bound.rs``); ``…_at_six_points`` (outside CI)
     - direct bisection of every setup and hold table of the five
       sequential cells at points that no table saw, seeded from the written
       value, against the written table; one figure for the class, at most
       2 ps; a table that is not written must stand on the pending list
   * - ``sample_cells_equal_the_full_corner``, ``sampled_constraint_edge_is_found``,
       ``sampled_constraint_table_is_judged_by_value`` (``tests/sample.rs``)
     - the sample's setup table of rising D and hold table of falling D lie
       on the sample index of the full tables' index, and every sampled
       value lies within 0.25 ps of the full corner's; a value 0.26 ps away,
       another index or another timing type differs
   * - ``regula_falsi_step_lands_where_the_margins_put_it``,
       ``regula_falsi_step_with_the_passing_end_found_first``,
       ``step_without_a_usable_margin_halves``, ``keep_level_rule_halves``,
       ``missed_prediction_recovers_by_widening``,
       ``whole_bracket_that_agrees_fails_the_point``,
       ``search_stops_at_its_trial_limit``,
       ``prediction_outside_the_whole_bracket_is_taken_at_its_end``,
       ``points_are_predicted_from_their_neighbours`` (``tests/search.rs``)
     - the search template driven by a model trial whose boundary and
       margins are given: each step lands where the margins worked by hand
       put it, halving takes over where no margin serves, a missed
       prediction widens on either side, a whole bracket that agrees fails
       its point with its reason, and the 20th trial ends the search
   * - ``setup_and_hold_hold_with_a_later_history_at_two_points``
       (``tests/history.rs``); ``…_at_twelve_points`` (outside CI)
     - the written setup and hold of D of the five sequential cells against
       the clocked bench with its falling clock (a latch: its opening gate)
       10 ns before the edges, at most 0.5 ps, at both fresh corners; a table
       that is not written must stand on the pending list
   * - ``clocked_history_loads_the_state_by_a_clock_cycle``,
       ``clocked_history_without_a_clocked_way_is_refused``
     - the clocked history of setup and hold has its clock cycle, its D
       change and its gap, a gap shorter than its changes is refused, and an
       ff group whose clock always loads a one is refused with the cell named
   * - ``worst_difference_is_found_in_either_order``,
       ``history_limit_holds_just_inside_and_not_just_past``
     - the greatest of two unequal differences is found in either order, a
       value that is not a number is refused, and 0.49 ps passes the limit
       while 0.51 ps does not
   * - ``leave_out_option_drops_the_named_kind`` (``tests/sample.rs``)
     - ``--leave-out`` drops one kind of one whole cell, and refuses an
       entry of another shape, named twice, of a cell that is not whole in
       the run or of a kind the cell does not describe
   * - ``removal_is_halved_within_eleven_trials``
     - the second point of a removal row on ``sg13g2_dfrbp_1``, predicted
       from the first, is halved to 0.25 ps in at most 11 trials
   * - ``margins_are_read_with_their_trials``, ``missing_margin_line_fails``,
       ``garbled_margin_line_fails``, ``more_trials_than_the_limit_fail``
     - a missing or garbled margin line, a margin flag other than 1 or 0 and
       a log with 21 trials of one point each fail the run
