=====================================
btikit cells and delay arcs
=====================================

1 Cells
=======

The Liberty corners hold five sequential cells and the three gates of the ring
oscillators. Each is described in ``cells/<cell>.toml`` with Liberty's own
names, and every logic fact comes from the kit's cell netlist and Verilog
model. The sequential cells are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Group
     - Clocked on or enable
     - Next state or data in
     - Clear
     - Preset
     - Outputs
   * - ``sg13g2_dfrbp_1``
     - ``ff (IQ,IQN)``
     - ``CLK``
     - ``D``
     - ``!RESET_B``
     - none
     - Q = IQ, Q_N = IQN
   * - ``sg13g2_dfrbp_2``
     - ``ff (IQ,IQN)``
     - ``CLK``
     - ``D``
     - ``!RESET_B``
     - none
     - Q = IQ, Q_N = IQN
   * - ``sg13g2_sdfbbp_1``
     - ``ff (IQ,IQN)``
     - ``CLK``
     - ``(D&!SCE)|(SCD&SCE)``
     - ``!RESET_B``
     - ``!SET_B``
     - Q = IQ, Q_N = IQN; with both asserted Q is high and Q_N low
   * - ``sg13g2_dlhq_1``
     - ``latch (IQ,IQN)``
     - ``GATE``
     - ``D``
     - none
     - none
     - Q = IQ
   * - ``sg13g2_dllrq_1``
     - ``latch (IQ,IQN)``
     - ``!GATE_N``
     - ``D``
     - ``!RESET_B``
     - none
     - Q = IQ

2 Delay arcs
============

Every delay arc has a delay and a slew table for each output edge that it
can make. The arcs of the sequential cells are given in the following table.
A clock or gate arc is ``non_unate`` and covers both output edges, one for
each level of the data input. A clear arc covers the falling output and a
preset arc the rising one.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - ``timing_type``
     - ``timing_sense``
     - Side states tried
   * - ``sg13g2_dfrbp_1``, ``sg13g2_dfrbp_2``
     - CLK to Q, CLK to Q_N
     - ``rising_edge``
     - ``non_unate``
     - D high and low, RESET_B high
   * -
     - RESET_B to Q
     - ``clear``
     - ``positive_unate``
     - CLK low and high, D low
   * -
     - RESET_B to Q_N
     - ``preset``
     - ``negative_unate``
     - CLK low and high, D low
   * - ``sg13g2_sdfbbp_1``
     - CLK to Q, CLK to Q_N
     - ``rising_edge``
     - ``non_unate``
     - SCE low and high, each with the selected input high and low and the
       other input opposite; RESET_B and SET_B high
   * -
     - RESET_B to Q, SET_B to Q_N
     - ``clear``
     - ``positive_unate``
     - CLK low and high, D high, SCD and SCE low, the other pin high
   * -
     - RESET_B to Q_N, SET_B to Q
     - ``preset``
     - ``negative_unate``
     - CLK low and high, D high, SCD and SCE low, the other pin high
   * - ``sg13g2_dlhq_1``
     - GATE to Q
     - ``rising_edge``
     - ``non_unate``
     - D high and low
   * -
     - D to Q
     - ``combinational``
     - ``positive_unate``
     - GATE high
   * - ``sg13g2_dllrq_1``
     - GATE_N to Q
     - ``falling_edge``
     - ``non_unate``
     - D high and low, RESET_B high
   * -
     - D to Q
     - ``combinational``
     - ``positive_unate``
     - GATE_N low, RESET_B high
   * -
     - RESET_B to Q, falling
     - ``clear``
     - ``positive_unate``
     - GATE_N low with D high, GATE_N high with D low
   * -
     - RESET_B to Q, rising on release
     - ``preset``
     - ``positive_unate``
     - GATE_N low, D high

For every output edge the delay table holds the greatest delay, and the slew
table the greatest slew, of the side states that give that edge, point by
point. The two are taken apart, because a slew taken from the state of the
greatest delay jumps where that state changes. In a trial run (``btikit
char`` at typ_1p20V_25C on a 2 × 2 index, with both levels of D, not
committed) ``sg13g2_dfrbp_1`` RESET_B to Q at 1 fF gave a slew of 17.4 ps
with CLK low and 14.7 ps with CLK high, while the slower delay passed from one
clock phase to the other along the transition axis. The asynchronous arcs try
both clock phases with one level of D, the level that was the slower in the
same trial run. There the other level was at most 0.25 % faster on
``sg13g2_dfrbp_1``, 2.5 % on ``sg13g2_sdfbbp_1`` reset and 0.05 % on its set,
and 0.03 % on ``sg13g2_dllrq_1``. The release of SET_B on ``sg13g2_sdfbbp_1`` while RESET_B
is held low lowers Q, and that edge is not characterised.

3 Testbench
===========

Every cell is the kit's schematic netlist, without layout parasitics. The deck
template is ``decks/sequential.sp.j2``. The characteriser finds each side
state's stimulus from the ff or latch group: the shortest run of single-input
changes, starting from a DC point at which the state is fixed (clear or preset
asserted, or the latch transparent), that leaves the inputs at the side state
and the output at the rail opposite to the one the timed edge drives it to.
For ``sg13g2_dfrbp_1`` CLK to Q falling, for example, the flip-flop starts in
reset with D high, RESET_B is released, CLK rises and falls, D falls, and the
timed clock edge follows. The timed input is a straight ramp whose time
between the header's slew thresholds equals the index, and the measured output
carries an ideal capacitor while the other is unloaded. The output must lie
within 1 % of VDD of its starting rail when the timed edge begins and of the
other rail before the stop, so a stimulus that does not reach its state fails
the run. The timing rules are in ``reports/grid.md``, section 4.

Each ngspice session covers one arc, side state, timed edge and input
transition, and runs every load of the index, largest first.

4 Indices
=========

The delay and slew tables of the sequential cells share one index, and the
gates keep their own. Both are refined over typ_1p20V_25C and tt_1p20V_125C
together, until every midpoint of every table interpolates within 2.5 % of a
direct run at each corner, or 1 ps below 40 ps. An interval is split where a
midpoint misses at either corner. ``btikit grid --from-committed`` started
from the indices refined earlier at tt_1p20V_125C alone. The gates met the
limit at both corners in its first round, and the sequential index took a
tenth load, 2.58 fF, for the one midpoint of 12,480 that missed at
typ_1p20V_25C (``sg13g2_sdfbbp_1`` SET_B to Q_N fall_transition at 957.3 ps
and 2.58 fF, 1.08 of the limit). In the second round all 13,980 sequential
midpoints lay within the limit at both corners, the worst at 0.84 of it. The
indices, the rounds and the worst midpoint of each cell are in
``reports/grid.md``.

5 Capacitance
=============

The capacitance of an input is the charge that its source delivers over a
100 ps ramp and until the next ramp, divided by the swing, with 10 fF on every
output, for a rising and a falling input. The other inputs of a sequential
cell are held at the pin's ``capacitance_state`` in its description. The
charge bench was compared at one point with a second method, the small-signal
capacitance of an AC run at 1 MHz averaged over 121 DC levels of the input
from 0 V to VDD, on ``sg13g2_dfrbp_1`` D with CLK low and RESET_B high at
typ_1p20V_25C. The charge gave 1.7205 fF for both edges and the average
1.7203 fF (test ``data_capacitance_matches_small_signal_average``, bound 2 %).

6 Results
=========

Sign-off runs in CI on every commit, on all three corners. Its last figures
were read from the six-core CI run of 0610aa6 on a clean clone, which ended
``SIGNOFF PASS``, and are given in ``reports/signoff.md``. Its checks are
summarised in the following table.

.. list-table::
   :header-rows: 1

   * - Check
     - Items
     - Figure
   * - logic
     - 33 of 33 passed
     - every cell does what its Liberty function and ff or latch group say,
       at the three corners
   * - liberty
     - 84 of 84 passed
     - the setup and hold arcs that the libraries leave out are noted
   * - arcs
     - 615 of 615 passed
     - worst sequential table against sign-off's own run: +4.78 %
       (``sg13g2_dfrbp_2`` RESET_B to Q cell_fall between grid points at
       tt_1p20V_125C), bound 5 % or 2 ps
   * - reference
     - 1 of 1 passed
     - median error against the kit's typical tables 3.15 % over all eight
       cells, bound 25 %

Sign-off loads every output with the table's load, while the benches here
load the measured output alone, as the plan asks. An unloaded Q_N switches
faster and slows Q: the same ``sg13g2_dfrbp_2`` point simulated with the deck
of this project gave 246.8 ps, and 236.0 ps with Q_N loaded by the same
44.7 fF (a probe run outside the committed tests). The Q_N arcs agree with
sign-off within about 0.1 %, because Q is driven through an inverter of its
own. The sequential tables therefore lie up to about 4.8 % above sign-off's
runs on the Q arcs (80 of the 120 sequential Q delays compared lie above it
in the run of 0610aa6), which is the slower side for setup paths and leaves
the least margin under sign-off's 5 %.
