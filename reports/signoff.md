# Sign-off figures

The figures below are read from `build/signoff/bti/report.json`, written by `signoff run signoff/bti.toml` (signoff 1.6c) within the six-core CI run of 0610aa6 on a clean clone. That run ended `SIGNOFF PASS`, with eight checks passed and the spec check not applicable. The project's own rows that stand on `signoff/pending` are outside sign-off's checks.

## 1 Checks

The verdict of each check is given in the following table.

| Check     | Verdict        | Items      | Note                                                                     |
|-----------|----------------|------------|--------------------------------------------------------------------------|
| lock      | pass           | 2 of 2     | the locked limits equal the project's copy                               |
| liberty   | pass           | 84 of 84   | eight cells at all three corners, with the setup and hold arcs that the libraries leave out noted (D of the five sequential cells, and four more of sg13g2_sdfbbp_1 that the report counts but does not name) |
| logic     | pass           | 33 of 33   | eight cells at the three corners, with the configured netlists (the aged corner's carry the shifts) |
| arcs      | pass           | 615 of 615 | 480 delay and slew values, 66 input capacitances and one point of each recovery, removal and pulse-width table of the five sequential cells at every corner (15, 15 and 39 points). Non-sequential setup and hold tables are not simulated, and constraints and capacitance are compared only roughly by sign-off |
| reference | pass           | 1 of 1     | delay and slew at typ_1p20V_25C 3.1545 % from the kit's typical tables at the median of 8280 entries, at most 25 % (sg13g2_inv_1 furthest, at 6.36 %). tt_1p20V_125C and tt_1p20V_125C_bti10y are not compared, because the kit ships none of its cells at tt, 1.2 V, 125 C |
| spec      | not applicable | none       | the configuration has no `[[spec]]` row or `[[bench]]`                   |
| goals     | pass           | 1 of 1     | constraints 10.2107 % from the kit's typical tables at the median, at most 25 % |
| rebuilt   | pass           | 3 of 3     | CI sample at every corner, with no entry differing from the committed one (the three gates and the clock arcs of sg13g2_dfrbp_1, with its recovery and removal tables at the fresh corners) |
| faults    | pass           | 4 of 4     | `delta_f_over_ft`, `nbti_on_nmos`, `exponent_quarter`, `aged_unshifted`, each of which made the command exit with status 101 |

## 2 Accuracy

The accuracy figures of the run are given in the following table. An arc error is the table value against sign-off's own ngspice run (against the nearer end where sign-off gives a range over side states), as a share of the latter. It is computed from the unrounded `table_ps` and `ngspice_ps` of each item, because the item's text rounds both to four digits. Each row gives the greatest error of its group. An error beyond 5 %, which passes on the 2 ps bound, is given with its difference in ps after the greatest error within 5 %.

| Figure                                                                 | Value                                                                    | Bound       |
|------------------------------------------------------------------------|--------------------------------------------------------------------------|-------------|
| kit median error of delay and slew, typ_1p20V_25C (plain), eight cells | 3.15 %                                                                   | 25 %        |
| worst gate arc on the grid, typ_1p20V_25C                              | -0.78 % (inv_1 A→Y fall_transition)                                      | 5 % or 2 ps |
| worst gate arc between grid points, typ_1p20V_25C                      | -2.05 % (inv_1 A→Y rise_transition)                                      | 5 % or 2 ps |
| worst gate arc on the grid, tt_1p20V_125C                              | -0.62 % (inv_1 A→Y fall_transition)                                      | 5 % or 2 ps |
| worst gate arc between grid points, tt_1p20V_125C                      | -1.77 % (nor2_1 B→Y fall_transition)                                     | 5 % or 2 ps |
| worst gate arc on the grid, tt_1p20V_125C_bti10y                       | -0.77 % (inv_1 A→Y rise_transition)                                      | 5 % or 2 ps |
| worst gate arc between grid points, tt_1p20V_125C_bti10y               | -1.50 % (nand2_1 A→Y rise_transition)                                    | 5 % or 2 ps |
| worst sequential arc on the grid, typ_1p20V_25C                        | +4.63 % (dfrbp_2 RESET_B→Q cell_fall)                                    | 5 % or 2 ps |
| worst sequential arc between grid points, typ_1p20V_25C                | -2.87 % (dfrbp_1 CLK→Q rise_transition); -5.28 %, 1.35 ps (dfrbp_2 CLK→Q rise_transition) | 5 % or 2 ps |
| worst sequential arc on the grid, tt_1p20V_125C                        | +4.12 % (dfrbp_2 CLK→Q cell_rise)                                        | 5 % or 2 ps |
| worst sequential arc between grid points, tt_1p20V_125C                | +4.78 % (dfrbp_2 RESET_B→Q cell_fall)                                    | 5 % or 2 ps |
| worst sequential arc on the grid, tt_1p20V_125C_bti10y                 | +2.87 % (dfrbp_2 CLK→Q cell_fall)                                        | 5 % or 2 ps |
| worst sequential arc between grid points, tt_1p20V_125C_bti10y         | +3.09 % (dfrbp_2 CLK→Q cell_rise)                                        | 5 % or 2 ps |

Of the 480 delay and slew values compared, 241 lie below sign-off's own run, 183 above it and 56 within the range that it gives over side states. The gate rows equal those of the CI run of 82253f1, because the gate tables did not change, and most gate values lie below sign-off's run (98 of 120). Most sequential Q delays lie above it (80 of 120), because the benches here leave Q_N unloaded while sign-off loads it (cell datasheet, section 6). Both delay and slew indices were refined over typ_1p20V_25C and tt_1p20V_125C by `btikit grid --from-committed`, which gave the sequential index a tenth load (2.58 fF). Every midpoint of the last round lies within its limit at both corners (grid report, section 3). The worst sequential midpoint is at 0.84 of its limit at typ_1p20V_25C and 0.80 at tt_1p20V_125C, and the worst combinational one at 0.76 and 0.85. No row of either index stands on `signoff/pending`.
