=====================================
btikit ring oscillators
=====================================

1 Rings
=======

Three 11-stage ring oscillators are built from kit cells, connected as the
study connects its inverter, NAND-type and NOR-type rings. The enable input of
a gate ring is held at its running level, so only the devices driven by the
previous stage switch, and those are the devices that carry the threshold
shift. All three run at tt, 1.2 V and 125 °C (corner ``tt_1p20V_125C``). The
rings are given in the following table.

.. list-table::
   :header-rows: 1

   * - Ring
     - Cell
     - Previous stage on
     - Enable, level while running
     - ΔVn on
     - ΔVp on
     - Study's stress
   * - ``inv11``
     - ``sg13g2_inv_1``
     - A
     - none
     - XN0
     - XP0
     - NMOS and PMOS in alternate stages
   * - ``nand11``
     - ``sg13g2_nand2_1``
     - B
     - A, held at VDD
     - XN1
     - XP1
     - PBTI on the grounded NMOS
   * - ``nor11``
     - ``sg13g2_nor2_1``
     - A
     - B, held at 0 V
     - XN0
     - XP0
     - NBTI on the VDD-side PMOS

2 Testbench
===========

The deck template is ``decks/ring.sp.j2``. It takes the cell's subcircuit from
the kit's schematic netlist, without layout parasitics, and places a DC source
in series with the gate of each shifted device. The NMOS source gives ``-dvn``
and the PMOS source ``+dvp``, so a positive shift weakens either device. Stage
k takes node ``n<k>`` on its input pin and drives node ``n<k+1>``, and the last
stage drives ``n0``. The ring is started from ``.ic`` values that alternate
between 0 and VDD along the eleven nodes, with ``uic``. The odd ring leaves one
stage in conflict, which starts the oscillation within the first period.

All points of one session share the deck. A ``.control`` loop sets ``dvn``
and ``dvp`` with ``alterparam``, runs ``reset`` and ``tran``, and writes the
waveform of ``n0`` with ``wrdata`` at 12 significant digits. Where more workers
are free than rings, the points of a ring are split into chunks, each its own
session. Every run sets ``PDK=ihp-sg13g2`` and ``num_threads=1``.

3 Frequency measurement
=======================

The frequency is taken from the rising crossings of ``n0`` through VDD/2,
counted from zero. The first K crossings are skipped and
f = M / (t[K + M] − t[K]). Each crossing time is found on a cubic laid through
the four samples nearest it and solved by 60 halvings of the sample interval.
The straight line between two samples, which ngspice's ``meas`` uses, has an
error that changes with the position of the crossing inside the step, and it
left about 1e-6 of scatter in Δf where the cubic leaves a few 1e-8 at a 2 ps
step (``btikit ring --resolution`` runs in the ring report, section 2). The
measurement values are given in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - crossings skipped, K
     - 1
   * - periods measured, M
     - 2
   * - maximum step
     - 5 ps
   * - stop time
     - K + M + 2 periods of the ring at 50 mV on both devices
   * - regularity
     - each period of the window within 0.1 % of their mean

The first crossing comes from the start and is always skipped. The first
period was 0.3 % to 1.1 % short of the settled ones on ``inv11`` and
``nor11``, but within 0.1 % on ``nand11``, so the regularity rule alone would
not keep it out. A window of one period is refused, because its regularity
cannot be checked. A run that makes too few crossings, a waveform that cannot
be read or a window that is not regular fails the point, and no value is
written for it.

The resolution is the RMS residual of a straight line through Δf at shifts of
0, 0.1, 0.2, 0.3, 0.4 and 0.5 mV on one axis, with the other at zero. It must
be at most 1e-6 on both axes of every ring. The study's smallest figure is a
ΔVth/Vth0 of 0.13 % at 200,000 s under NBTI, which is 0.477 mV of the PMOS
reference (0.3672 V, ``btikit vth``). Under a t^(1/6) law it is 0.092 mV at
10 s, which is a Δf near 6.4e-5 on the PMOS axis of ``nor11``. K, M and the
step are the cheapest of the candidates run that meet the limit. The
candidates, the resolution of each ring and axis and the cost of a point are
given in the ring report.

4 Degradation table
===================

Every ring is simulated on the same grid in both axes: −5, −2, −1, 0, 0.5, 1,
2, 5, 10, 20, 35 and 50 mV, which is 144 points a ring. The negative shifts
serve logs that are corrected for drift and fall below their initial
frequency. The degradation ratio is

   Δf = (f(0) − f) / f(0)

with f(0) the frequency of the same ring at zero shift. ``btikit ring`` writes
the table to ``models/ring_tt_1p20V_125C.csv`` with the columns ``ring``,
``dvn_mv``, ``dvp_mv``, ``freq_hz`` and ``delta_f``. Its first lines name the
generator, the command, the kit, the corner and the measurement. Frequencies
and Δf are written to 10 significant digits, and the reader refuses a table
whose Δf differs from the one computed again from its frequencies by more than
1e-8.

5 Interpolation and inversion
=============================

Δf is interpolated bilinearly in (ΔVn, ΔVp). A point outside the grid is an
error, never an extrapolation. Inversion finds the shift on one device type,
with the other at zero, that gives a measured Δf, by 60 halvings of the whole
axis on the interpolated function. A measured Δf outside the range of the axis,
or an axis along which Δf is not strictly monotonic, is an error.

6 Results
=========

The figures of this section come from the committed table, written by
``btikit ring -j 8``, and its playback by ``btikit ring --playback -j 3``. The
fresh frequency and Δf at a few grid points are given in the following table.

.. list-table::
   :header-rows: 1

   * - Ring
     - f(0), GHz
     - Δf, 2 mV on NMOS
     - Δf, 2 mV on PMOS
     - Δf, 50 mV on NMOS
     - Δf, 50 mV on PMOS
     - Δf, 50 mV on both
   * - ``inv11``
     - 1.6684
     - 0.225 %
     - 0.203 %
     - 5.71 %
     - 5.19 %
     - 10.53 %
   * - ``nand11``
     - 0.9719
     - 0.171 %
     - 0.191 %
     - 4.38 %
     - 4.84 %
     - 8.98 %
   * - ``nor11``
     - 0.8652
     - 0.206 %
     - 0.139 %
     - 5.19 %
     - 3.57 %
     - 8.57 %

Every ring slows for a positive shift on either device, along every row and
column of the grid. ``nor11`` is 1.49 times as sensitive to its NMOS as to its
PMOS at 2 mV. The 5 ps step gives frequencies 0.07 % to 0.21 % below a 1 ps
step and Δf per millivolt 0.14 % to 0.43 % below it
(``btikit ring --resolution`` at both steps, ring report, section 4).

The table was played back against direct runs at points that it never saw:
(0.7, 0), (0, 0.7), (−3, 0), (0, −3), (3.3, 7.5), (7.5, 3.3), (15, 27),
(27, 15), (42, 0), (0, 42) and (42, 42) mV, which include the last interval of
both axes. The worst error is 0.093 % of the simulated Δf (``nor11`` at 0 mV,
42 mV), against a bound of 5 %.

7 Verification
==============

The checks of the ring stage are tests in ``tests/ring.rs`` and run in CI. They
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Test
     - Bound
   * - Δf definition
     - ``delta_f_is_taken_over_the_fresh_frequency``: 2.0 GHz to 1.5 GHz
     - exactly 0.25
   * - interpolation
     - ``interpolation_matches_hand_values`` and
       ``point_just_outside_each_edge_fails``, on a 3 × 3 table whose corners
       all differ, off the grid in both axes and in the last interval
     - 1e-15
   * - inversion
     - ``inversion_round_trip``, ``delta_f_just_outside_the_axis_fails``,
       ``non_monotonic_axis_fails``
     - 1e-12 mV
   * - crossing and frequency
     - ``crossings_are_interpolated``, ``frequency_by_hand``,
       ``irregular_window_fails``
     - hand values
   * - shift sense
     - ``every_ring_slows_for_a_positive_shift_on_either_device``
     - every row and column
   * - resolution
     - ``resolution_meets_its_limit_on_nor11_and_inv11``, the NMOS axis of
       ``nor11`` and the PMOS axis of ``inv11`` (the least margin of the six),
       in ngspice
     - 1e-6
   * - playback at unseen points
     - ``committed_table_plays_back_at_unseen_points``, in ngspice
     - 5 % of the simulated Δf
   * - table regenerated
     - the same test, three grid points a ring
     - 1e-9 relative

The playback bound is an accuracy gate, so it fails CI when missed. The
planted fault ``tests/faults/delta_f_over_ft.patch`` takes Δf over f(t), and
sign-off's faults check requires the Δf test to fail on it.
