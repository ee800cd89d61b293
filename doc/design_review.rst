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
     - Not built yet. The constraint pass-rule test (one case per rule on
       ``dfrbp_1`` and ``dlhq_1``) comes with the constraint arcs.
   * - 2
     - 5 × 5 constraint tables miss 2 ps between points (12 ps in the first
       interval of the ``dfrbp_1`` setup curve).
     - high
     - Constraint indices refined until the midpoint error is at most 1.5 ps.
     - Not built yet. The class-bound test at unseen points and the constraint
       part of ``reports/grid.md`` come with the constraint arcs.
   * - 3
     - Constraint derates as ratios. A setup of 1.6 ps ageing to 4.6 ps gives
       a cell derate of 2.9, and a negative hold gets easier under a
       multiplying check derate.
     - high
     - Ratios for delay and slew only, constraints as aged minus fresh in ps,
       no check derate in the Tcl.
     - Not built yet (derates).
   * - 4
     - Drift-corrected NBTI at 1.2 V falls below zero shift, outside an axis
       that starts at 0 mV.
     - high
     - Signed ring axes down to −5 mV, signed fits started from fixed-exponent
       fits, "not fitting" reported rather than an error.
     - Not built yet (ring table and fits).
   * - 5
     - A rounded f(0) shifts every ΔVth by 0.010 mV and moves the fitted
       exponent of the 0.13 % case out of its interval.
     - high
     - An offset ΔV0 fitted in every power law.
     - Not built yet (fits and the rounded committed cases).
   * - 6
     - Unrounded synthetic logs come back exact, so the interval of n shrinks
       to the solver's tolerance.
     - medium
     - Every committed case rounded to the 60 µs count.
     - Not built yet (synthetic logs).
   * - 7
     - The NBTI-on-NMOS patch is never exercised when inversion only reads the
       committed table.
     - medium
     - One stress-to-device function (``stressed_device``) used by benches,
       inversion and netlists, and a direct ``nor11`` run against the table.
     - The function exists and the netlist writer uses it
       (``netlist::tests::stress_goes_to_its_own_device``). The fault entry is
       not built yet.
   * - 8
     - Swapped or dropped shifts change aged tables by 0.1 % to 0.3 %, inside
       sign-off's bounds.
     - medium
     - A netlist audit that reads the device type from the kit model name, a
       derate second simulation, and the fault "aged netlist left unshifted".
     - The netlist audit and its tests (``tests/audit.rs``) are built. The
       derate second simulation and the fault are not built yet.
   * - 9
     - A 30 ns ``nor11`` point took 19.6 s against 4 s budgeted.
     - medium
     - The cheapest ring deck that meets 1e-6, and costs measured again.
     - Not built yet (ring benches).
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
       (``models/vth_*.toml``). The ratio users are not built yet.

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
       Not built yet, on the pending list as ``btikit:review:hold_clock_to_q``.
   * - R2
     - Delay derates taken as ratios of entries that pass near zero, claimed
       for ``sg13g2_nor2_1`` A→Y with slow input and 1 fF, and for latch D→Q
       with slow D.
     - high
     - Delay and slew ratios only from entries whose fresh value is above a
       stated floor, other entries reported as aged minus fresh in ps.
     - Wrong for ``nor2_1``. A→Y falling with a 2.5074 ns input and 1 fF took
       215 ps at 25 °C and 173 ps at 125 °C (switching point at A = 0.602 V).
       Latch D→Q was not run. The floor stays a rule of the derates, which
       are not built yet (``btikit:derate:tables``).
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
       GATE_N rose (2.48 × the reference) and stayed at 0 from 47.75 ps. Not
       built yet, on the pending list as ``btikit:review:dllrq_recovery_edge``.
