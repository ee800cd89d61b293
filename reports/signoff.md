# Sign-off figures

The figures below are read from `build/signoff/bti/report.json`, written by `signoff run signoff/bti.toml` within the two-core CI run of 82253f1 on a clean clone. That run ended `SIGNOFF PASS`. The CI run of 113c284 (run cost report, section 1), with the same libraries, ended `SIGNOFF PASS` with the same item counts and the same two kit medians in its report (3.0445 % plain, 9.8202 % constraints); its other figures were not read again. The project's own rows that stand on `signoff/pending` are outside sign-off's checks.

## 1 Checks

The verdict of each check is given in the following table.

| Check     | Verdict | Items              | Note                                                          |
|-----------|---------|--------------------|---------------------------------------------------------------|
| lock      | pass    | 2 of 2             | the locked limits equal the project's copy                     |
| liberty   | pass    | 84 of 84           | eight cells at all three corners; the setup and hold arcs that the libraries leave out are noted (D of the five sequential cells, SCD and SCE of sg13g2_sdfbbp_1) |
| logic     | pass    | 33 of 33           | eight cells at the three corners, with the configured netlists (the aged corner's carry the shifts) |
| arcs      | pass    | 615 of 615         | among them one point of each recovery, removal and pulse-width table of the five sequential cells at every corner; non-sequential tables are not simulated, and constraints and capacitance are compared only roughly by sign-off |
| reference | pass    | 1 of 1             | tt_1p20V_125C and tt_1p20V_125C_bti10y are not compared, because the kit ships no such corner |
| goals     | pass    | 1 of 1             | constraints 9.8202 % from the kit's typical tables at the median, at most 25 % |
| rebuilt   | pass    | 3 of 3             | CI sample at every corner: the three gates and the clock arcs of sg13g2_dfrbp_1, with its recovery and removal tables at the fresh corners |
| faults    | pass    | 4 of 4             | `delta_f_over_ft`, `nbti_on_nmos`, `exponent_quarter`, `aged_unshifted` |

## 2 Accuracy

The accuracy figures of the run are given in the following table. An arc error is the table value against sign-off's own ngspice run (against the nearer end where sign-off gives a range over side states), as a share of the latter.

| Figure                                                      | Value  | Bound |
|-------------------------------------------------------------|--------|-------|
| kit median error of delay and slew, typ_1p20V_25C (plain), eight cells | 3.04 % | 25 %  |
| worst gate arc on the grid, typ_1p20V_25C                   | -0.78 % (inv_1 A→Y fall_transition) | 5 % or 2 ps |
| worst gate arc between grid points, typ_1p20V_25C           | -2.05 % (inv_1 A→Y rise_transition) | 5 % or 2 ps |
| worst gate arc on the grid, tt_1p20V_125C                   | -0.62 % (inv_1 A→Y fall_transition) | 5 % or 2 ps |
| worst gate arc between grid points, tt_1p20V_125C           | -1.77 % (nor2_1 B→Y fall_transition) | 5 % or 2 ps |
| worst gate arc on the grid, tt_1p20V_125C_bti10y            | -0.77 % (inv_1 A→Y rise_transition) | 5 % or 2 ps |
| worst gate arc between grid points, tt_1p20V_125C_bti10y    | -1.50 % (nand2_1 A→Y rise_transition) | 5 % or 2 ps |
| worst sequential arc on the grid, typ_1p20V_25C             | +4.55 % (dfrbp_2 CLK→Q cell_fall); -6.23 %, 1.69 ps (dfrbp_2 CLK→Q rise_transition) | 5 % or 2 ps |
| worst sequential arc between grid points, typ_1p20V_25C     | +3.31 % (dfrbp_2 CLK→Q cell_fall) | 5 % or 2 ps |
| worst sequential arc on the grid, tt_1p20V_125C             | +3.04 % (sdfbbp_1 SET_B→Q cell_rise) | 5 % or 2 ps |
| worst sequential arc between grid points, tt_1p20V_125C     | -4.56 %, 1.75 ps (dfrbp_2 CLK→Q rise_transition) | 5 % or 2 ps |
| worst sequential arc on the grid, tt_1p20V_125C_bti10y      | +3.55 % (dfrbp_2 CLK→Q cell_fall) | 5 % or 2 ps |
| worst sequential arc between grid points, tt_1p20V_125C_bti10y | +3.74 % (dfrbp_2 CLK→Q cell_rise) | 5 % or 2 ps |

Of the 480 delay and slew values compared, 230 lie below sign-off's own run. The figures of the two fresh corners equal those of the run of a68d4b2, because their delay and slew tables did not change. The sequential Q arcs lie above sign-off's run because the benches here leave Q_N unloaded while sign-off loads it (cell datasheet, section 6). The gate index was refined at tt_1p20V_125C and checked at typ_1p20V_25C by `btikit grid --corner typ_1p20V_25C --check -j 8` before the sequential cells were added, which simulated all 7,700 midpoints of the gates and found none beyond its limit, the worst at 0.76 of it (sg13g2_inv_1 A→Y cell_rise at 957.3 ps and 24.17 fF). The sequential index was refined at tt_1p20V_125C (see the grid report), and `btikit grid --corner typ_1p20V_25C --check -j 6` then simulated all 12,480 of its midpoints at typ_1p20V_25C in 1622.9 s. One misses its limit, by 8 %: sg13g2_sdfbbp_1 SET_B→Q_N fall_transition at the centre of 957.3 ps and 2.58 fF interpolates 54.466 ps against 55.973 ps simulated (1.08 of the limit). It stands on `signoff/pending`. The next worst were sg13g2_sdfbbp_1 SET_B→Q_N cell_fall at 0.94 and sg13g2_dllrq_1 RESET_B→Q cell_fall at 0.89 of the limit.
