=====================================
btikit timed paths
=====================================

1 Design
========

``btikit paths`` checks whole register-to-register paths of the written
libraries against transistor-level runs. The design
``tests/cases/paths/reg_paths.v`` holds six launching registers, loaded from
the inputs ``d``, and two capturing registers, ``chain`` and ``vote``, with
logic of the ring cells between them. Yosys maps it with each library
(``synth``, ``dfflibmap``, then the ABC script of ``btikit map``), names every
cell and net (``rename -enumerate``) and writes the mapped netlist twice, as
Verilog for OpenSTA and with ``write_spice`` for ngspice. Every library maps it
onto eight sg13g2_dfrbp_1, three sg13g2_inv_1, six sg13g2_nand2_1 and two
sg13g2_nor2_1, and its deepest path passes four gates.

2 Timing
========

OpenSTA reads the library and the mapped Verilog with an ideal clock of
0.05 ns transition on ``clk``, 0.05 ns at the other inputs and no load on the
outputs. The data pin of each register that is loaded through logic is an
endpoint, and the worst path to it is reported for a rising and a falling
edge (``report_checks -unconstrained``, because no library holds a setup table
of sg13g2_dfrbp_1). The design gives four paths a library.

3 Transistor-level bench
========================

Each path gets one ngspice deck (``decks/paths.sp.j2``). The deck includes the
corner's cell netlists from ``build/<corner>/``, shifted at the aged corner,
and wraps each cell so that its pins follow the order of the Yosys instances.
The clock rises at T and 2T, with T of at least 2 ns and four times the
longest arrival. The registers are reset first, a state is loaded at the
first edge, and at the second edge only the launching register changes. The
state of the other registers is the first, counted up in register-name order,
in which that change moves every net of the path with the edges that OpenSTA
timed while every other input of the path's gates holds still. The arrival is
taken from the clock's 50 % crossing to the endpoint's, at a maximum step of
5 ps. Each net of the path must start and end within 10 % of the rails of its
edge, so a bench that launched the opposite edge fails instead of giving an
arrival.

4 Bound
=======

The error is OpenSTA's arrival less ngspice's, in percent of ngspice's, and
every path must lie within 10 % either way. ``btikit paths`` writes its report
first and then fails with every path that misses. A missing library, a design
that a library cannot map, a launching register loaded through logic, a path
that no state moves and an OpenSTA warning each fail the command.

5 Results
=========

The arrivals of the committed libraries are in ``reports/paths.md``, written
by ``btikit paths`` on the libraries of the three corners. The worst errors
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Longest path, OpenSTA
     - Longest path, ngspice
     - Worst error
   * - typ_1p20V_25C
     - 0.3725 ns
     - 0.3809 ns
     - -3.58 % (held[4] to chain, falling)
   * - tt_1p20V_125C
     - 0.3801 ns
     - 0.3849 ns
     - -2.58 % (held[4] to chain, falling)
   * - tt_1p20V_125C_bti10y
     - 0.3820 ns
     - 0.3868 ns
     - -2.61 % (held[4] to chain, falling)

OpenSTA is early on eleven of the twelve paths, by up to 3.58 %, and late by
0.22 % on the twelfth. The cause of the early side was not traced to a stage.

The checks of the bench itself are in ``tests/paths.rs``. The longest path at
tt_1p20V_125C (held[4] to chain, rising) gives 0.38489 ns at the 5 ps step and
0.38463 ns at a 1 ps maximum step, and 0.35824 ns when it is launched on the
opposite edge of Q, against 0.38012 ns in OpenSTA.
