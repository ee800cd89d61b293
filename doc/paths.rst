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

OpenSTA reads the library and the mapped Verilog with an ideal clock on
``clk`` whose transition is set to 0.05 ns (``set_clock_transition``; an ideal
clock takes no input transition), 0.05 ns at the other inputs and no load on
the outputs. The clock pin's slew in each reported path must be that value. The data pin of each register that is loaded through logic is an
endpoint, and the worst path to it is reported for a rising and a falling
edge (``report_checks -unconstrained``, because no library holds a setup table
of sg13g2_dfrbp_1). The design gives four paths a library.

3 Transistor-level bench
========================

Each path gets one ngspice deck (``decks/paths.sp.j2``). The deck includes the
corner's cell netlists from ``build/<corner>/``, shifted at the aged corner,
and wraps each cell so that its pins follow the order of the Yosys instances.
The clock rises at T and 2T, where T is the greater of 2 ns and four times
the longest arrival, rounded up to 0.5 ns. The registers are reset first, a state is loaded at the
first edge, and at the second edge only the launching register changes. The
state of the other registers is the first, counted up in register-name order,
in which that change moves every net of the path with the edges that OpenSTA
timed while every other input of the path's gates holds still. The arrival is
taken from the clock's 50 % crossing to the endpoint's, at a maximum step of
5 ps. Each net of the path must start and end within 10 % of the rails of its
edge and cross its threshold once in that sense, so a bench that launched
the opposite edge or a net that glitches fails instead of giving an arrival.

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
by ``btikit paths`` on the libraries of the three corners, with the worst
path of each library stage by stage. The worst errors are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Longest path, OpenSTA
     - Longest path, ngspice
     - Worst error
   * - typ_1p20V_25C
     - 0.3945 ns
     - 0.3809 ns
     - +6.11 % (held[4] to vote, rising)
   * - tt_1p20V_125C
     - 0.3999 ns
     - 0.3849 ns
     - +6.65 % (held[4] to vote, rising)
   * - tt_1p20V_125C_bti10y
     - 0.4019 ns
     - 0.3868 ns
     - +6.65 % (held[4] to vote, rising)

OpenSTA is late on all twelve paths, by 2.55 % to 6.65 %, and late at every
stage of the worst paths. The largest stage difference is the falling output
of the sg13g2_nand2_1 that drives two NAND inputs, 9.4 ps over 53.7 ps in
ngspice at tt_1p20V_125C. Its cause was not traced; input capacitances above
those that the driven gates present in these states would give it, and were
not measured here.

The checks of the bench itself are in ``tests/paths.rs``. The longest path at
tt_1p20V_125C (held[4] to chain, rising) gives 0.38489 ns at the 5 ps step and
0.38463 ns at a 1 ps maximum step, and 0.35824 ns when it is launched on the
opposite edge of Q, against 0.39994 ns in OpenSTA. With every delay table of
the sample library made 20 % slow, all four paths miss, by 23.4 % to 28.0 %.
