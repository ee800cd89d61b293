=====================================
btikit log inversion and ageing fits
=====================================

1 Design
========

A ring log holds the frequency of one ring against stress time. ``btikit fit``
turns it into a threshold shift over time through the ring table, fits the
study's ageing laws to that shift, and reports the exponent with its
confidence interval and the law that fits best. ``btikit synth`` writes
synthetic logs from a given law, so that the fit can be shown to recover what
it was given. Both commands work at the ring table's corner
(``tt_1p20V_125C``, 1.2 V and 125 °C).

2 Log format
============

A log is a CSV file with the columns ``time_s`` and ``freq_hz``, after comment
lines of the form ``# key = value``. The keys are given in the following table.
A generated log also carries a first line naming its generator and a
``command`` key.

.. list-table::
   :header-rows: 1

   * - Key
     - Values
     - Meaning
   * - ``ring``
     - ``inv11``, ``nand11``, ``nor11``
     - the ring that was measured
   * - ``stress``
     - ``nbti``, ``pbti``, ``nostr``
     - the stress mode between measurements
   * - ``stress_v``
     - volts
     - stress supply
   * - ``temp_c``
     - degrees Celsius
     - stress and measurement temperature

The first record must be at t = 0, and its frequency is f(0). Times must rise
strictly, and every frequency must be a positive finite number. An unknown,
repeated, empty or missing key, a missing or extra field, a blank line, a
comment after the column line or a log with no record after t = 0 is refused,
and the message names the file and line. A log whose temperature differs from
the table's corner is refused.

3 Inversion
===========

The degradation of each record after t = 0 is Δf = (f(0) − f(t)) / f(0), the
same function that writes the ring table. The device that a log is inverted on
comes from the one stress-to-device function of the netlist writer, so an
``nbti`` log is inverted along the PMOS axis and a ``pbti`` log along the NMOS
axis of its ring's table. A ``nostr`` log alone is inverted as an equivalent
shift on the device that its ring's own stress ages (XP0 of ``nor11``, XN1 of
``nand11``). An ``inv11`` log is refused, because that ring ages NMOS and PMOS
in alternate stages at once.

With ``--reference``, a ``nostr`` log of the same ring and temperature is
interpolated linearly in log time to the stressed log's record times, and its
Δf is subtracted before inversion. A stressed record outside the reference's
span is an error. The corrected shift can be negative, and the table's axes
reach −5 mV for that reason. The report then gives the raw, the drift and the
corrected traces side by side.

4 Laws and fit
==============

The laws of the following table are fitted to the shift in millivolts at every
record after t = 0, by least squares on the shift itself.

.. list-table::
   :header-rows: 1

   * - Law
     - Form
     - Free parameters
     - Solved by
   * - power, free
     - ΔV0 + A t^n
     - ΔV0, A, n
     - Levenberg–Marquardt
   * - power, n = 1/6
     - ΔV0 + A t^(1/6)
     - ΔV0, A
     - closed form
   * - power, n = 1/4
     - ΔV0 + A t^(1/4)
     - ΔV0, A
     - closed form
   * - trap–detrap
     - B + C ln t
     - B, C
     - closed form

The offset ΔV0 takes up the counting error of f(0), which every record shares.
The ageing shift of a power law at a time is A t^n, without the offset, and the
same evaluation gives the end-of-life shift of the aged corner. The free law is
solved with the ``levenberg-marquardt`` crate, started from the fixed-exponent
fit with the smaller residual. It stops on the crate's tolerances or after 800
evaluations (a patience of 200 for three parameters), whichever comes first.
The fits evaluate each law with their own code, apart from the evaluation
that writes synthetic logs and the end-of-life shift, so that a fault in one
cannot hide in the other. The 95 % interval of n is
n ± t(0.975, N − 3) · sqrt(C_nn), with C = s² (JᵀJ)⁻¹ at the solution,
s² = RSS / (N − 3), and Student's t from the ``statrs`` crate.

The laws are ranked by AICc = N ln(RSS / N) + 2k + 2k(k + 1) / (N − k − 1),
where k counts the law's parameters and the variance. The report names the
law with the least AICc and says that the data do not distinguish two laws
whose AICc differ by less than 2. A law whose A or C is not positive, whose n
is not positive, or whose solver does not converge within its evaluations is
reported as not fitting, with the reason, and the other laws are still
written. ``btikit fit`` writes a Markdown report, a CSV of the shift at every
record (in millivolts and as a percentage of the device's own constant-current
Vth0) and an SVG plot of the shift against log time with the fitted curves,
into ``reports/fit/``.

5 Synthetic logs
================

Synthetic logs follow the study's schedule: t = 0, then every 10 s to 100 s,
every 100 s to 1,000 s, every 1,000 s to 10,000 s and every 10,000 s to
200,000 s, which is 48 records. At t = 0 the ring is fresh, and at each later
record it carries the given law's shift on the device of the case. The direct
generator runs the ring in ngspice at every record, with the bench and
measurement of the ring table, spread over the workers in chunks. The table
generator takes Δf from the ring table instead. Both show the frequency as the
whole count of a 60 µs window, floor(f · 60 µs + phase), with a counter phase
of one half (nearest count) for the committed logs.

The committed cases are listed in the following table. Each given law reaches
the study's ratio at 200,000 s (the study, Table 1) on the Vth0 of its own
device type, 385.02 mV for the NMOS and 367.17 mV for the PMOS
(``btikit vth``). The log-law case takes B = 0.

.. list-table::
   :header-rows: 1

   * - Case
     - Ring
     - Stress
     - Given law
     - Ratio at 200,000 s
     - Shift at 200,000 s
     - Study's row
   * - ``nor_nbti_l1x_1p3v``
     - ``nor11``
     - nbti
     - t^(1/6)
     - 0.53 %
     - 1.9460 mV
     - L1X, 1.3 V, NBTI
   * - ``nor_nbti_m1x_1p2v``
     - ``nor11``
     - nbti
     - t^(1/6)
     - 0.13 %
     - 0.4773 mV
     - M1X, 1.2 V, NBTI
   * - ``nand_pbti_l1x_1p3v``
     - ``nand11``
     - pbti
     - t^(1/4)
     - 0.50 %
     - 1.9251 mV
     - L1X, 1.3 V, PBTI
   * - ``nand_pbti_m1x_1p2v``
     - ``nand11``
     - pbti
     - t^(1/6)
     - 0.21 %
     - 0.8085 mV
     - M1X, 1.2 V, PBTI
   * - ``nor_nbti_td``
     - ``nor11``
     - nbti
     - B + C ln t
     - 0.27 %
     - 0.9914 mV
     - L1X, 1.2 V, NBTI
   * - ``nor_nostr_m1x_1p2v``
     - ``nor11``
     - nostr
     - t^(1/6), on XP0
     - 0.15 %
     - 0.5508 mV
     - M1X, 1.2 V, NOSTR

The logs are in ``tests/cases/logs/`` and were written by
``btikit synth --generator direct`` (134.7 s with 6 workers). A second run of
the same command wrote the same count at every record of every case. The
stress supply of a log is a label only, because the table holds one operating
point.

6 Results
=========

A power-law case is recovered when the given exponent lies inside the 95 %
interval of n, the other stated exponent (1/6 against 1/4) lies outside it, and
the free law's shift A t^n at 200,000 s lies within 3 % of the given shift. The
log-law case is recovered when the trap–detrap law has the least AICc. The
figures of the committed cases come from ``btikit fit`` on each log, whose
reports are in ``reports/fit/``, and are given in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Fitted n
     - Half-width
     - Shift at 200,000 s, fitted against given
     - Best law, AICc margin
     - Recovered
   * - ``nor_nbti_l1x_1p3v``
     - 0.1677
     - 0.0045
     - 1.9408 against 1.9460 mV (−0.27 %)
     - n = 1/6, 2.15
     - yes
   * - ``nor_nbti_m1x_1p2v``
     - 0.1607
     - 0.0182
     - 0.4841 against 0.4773 mV (+1.42 %)
     - n = 1/6, 1.94 (not distinguished)
     - yes
   * - ``nand_pbti_l1x_1p3v``
     - 0.2501
     - 0.0032
     - 1.9266 against 1.9251 mV (+0.08 %)
     - n = 1/4, 2.39
     - yes
   * - ``nand_pbti_m1x_1p2v``
     - 0.1667
     - 0.0077
     - 0.8101 against 0.8085 mV (+0.19 %)
     - n = 1/6, 2.39
     - yes
   * - ``nor_nbti_td``
     - not fitting
     - none
     - 0.9847 against 0.9914 mV (−0.67 %, trap–detrap law)
     - trap–detrap, 171.58
     - yes
   * - ``nor_nostr_m1x_1p2v``
     - 0.1668
     - 0.0156
     - 0.5510 against 0.5508 mV (+0.04 %)
     - n = 1/6, 2.39
     - yes

The free power law does not fit the log-law case. Levenberg–Marquardt drives n
towards zero and A upwards, as t^n approaches ln t, and stops at its 800
evaluations without converging. The fixed-exponent laws fit that case with an
AICc 171.6 above the trap–detrap law. On the 0.13 % case one count of the
60 µs window is about 0.027 mV of PMOS shift, 5.8 % of the final shift, which
sets its wide interval.

Each case was fitted again without its records at 30, 700, 5,000 and
90,000 s, and its best law was run as a shift on the ring in ngspice at those
four times (test ``fitted_laws_play_back_at_held_out_records``). The worst of
the 24 differences from the log's Δf is 0.46 of its allowance
(``nor_nostr_m1x_1p2v`` at 700 s, 8.8e-6 against one count, 1.93e-5).

The same six laws were given to the table generator at counter phases of 0,
0.25, 0.5 and 0.75 (test ``table_generated_cases_are_recovered``). Of the 24
logs, 22 are recovered. At phase 0 the fitted shift of ``nor_nbti_m1x_1p2v``
at 200,000 s is 3.15 % low, and at phase 0.75 the interval of
``nor_nbti_l1x_1p3v`` (0.16683 to 0.17533) misses 1/6 by 0.00017. Both stand
on the pending list as listed misses. A 95 % interval is expected to miss the
given exponent in about one of the 20 power-law logs.

The drift pair ``nor_nbti_m1x_1p2v`` with the reference
``nor_nostr_m1x_1p2v`` is inverted without error. Its corrected trace starts
at zero and falls to −0.0834 mV at 200,000 s, on the negative part of the PMOS
axis. Every law is then reported as not fitting, because each amplitude comes
out negative (report ``reports/fit/nor_nbti_m1x_1p2v_minus_nor_nostr_m1x_1p2v.md``).
The study's corrected trace changed sign after t = 0. The synthetic pair has
no noise, and the no-stress shift exceeds the NBTI shift at every record, so
its corrected counts only tie or fall, and the sign change is not reproduced.
This is a listed miss on the pending list.

7 Verification
==============

The checks of the fit stage are tests in ``tests/fit.rs``, ``tests/log.rs`` and
``tests/plot.rs``, and they run in CI. They are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Test
     - Bound
   * - exponent recovery, committed logs
     - ``committed_cases_are_recovered``
     - section 6; misses only as listed
   * - exponent recovery, table-generated logs at four phases
     - ``table_generated_cases_are_recovered``
     - section 6; misses only as listed
   * - end-of-life shift
     - ``end_of_life_shift_by_hand``, 1578^(1/6) and (3.156e8)^(1/6) worked
       out to 40 digits
     - 1e-9 relative
   * - shift file of the aged corner
     - ``end_of_life_shift_by_hand`` in ``tests/age.rs``, A exp(n ln t) at
       3.156e8 s from the parameters that ``models/shift_tt_1p20V_125C_bti10y.toml``
       states, and ``shift_file_is_up_to_date``; ``btikit age`` takes the
       greatest ten-year shift of the laws within the AICc margin of the best
       (``undistinguished_ranking_takes_the_greater_shift``)
     - 1e-9 relative; byte for byte
   * - NBTI on ``nor11``
     - ``nbti_shift_of_2_mv_on_nor11_matches_the_table``, a direct run of a
       2 mV ``nbti`` shift through the stress-to-device function against the
       table at (0, 2 mV)
     - 2e-9 in Δf
   * - NBTI case inverted on the PMOS
     - ``nbti_case_is_inverted_to_its_given_shift``, last record of
       ``nor_nbti_m1x_1p2v``
     - 3 %
   * - fitted law played back
     - ``fitted_laws_play_back_at_held_out_records``, fits without the
       records at 30, 700, 5,000 and 90,000 s, and a direct ring run at the
       best law's shift at each of them
     - 5 % of the log's Δf or one count, whichever is larger
   * - interval of n
     - ``interval_matches_a_second_calculation``, a central-difference
       Jacobian and a cofactor inverse
     - 0.1 %
   * - Student's t
     - ``student_t_matches_printed_tables``
     - 6e-4
   * - AICc and straight line
     - ``aicc_by_hand``, ``straight_line_by_hand`` (the ring stage's line fit)
     - 1e-12
   * - log reader
     - ``garbled_logs_are_refused_at_their_line``, 32 garbled logs in
       ``tests/cases/logs/garbled/``, and
       ``refusals_after_reading_name_file_and_line``
     - file and line named
   * - drift pair
     - ``drift_pair_fits_and_falls_below_zero``,
       ``drift_pair_takes_both_signs_after_t0`` (listed miss)
     - no error; −0.12 to −0.05 mV at 200,000 s

The planted faults ``nbti_on_nmos`` and ``exponent_quarter`` are patches under
``tests/faults/`` with their ``[[fault]]`` entries in ``signoff/bti.toml``.
Sign-off's faults check applies each to a copy of the project and requires the
named tests to fail.
