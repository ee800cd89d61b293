# Sign-off figures

The figures below are read from `build/signoff/bti/report.json`, written by `signoff run signoff/bti.toml` in the clean-clone CI run of section 1 of the cost report. That run ended `SIGNOFF OPEN`, with liberty open only on the rows of `signoff/pending`.

## 1 Checks

The verdict of each check is given in the following table.

| Check     | Verdict | Items              | Note                                                          |
|-----------|---------|--------------------|---------------------------------------------------------------|
| liberty   | open    | 26 of 37 passed    | the 11 failing items are the five sequential cells and the aged corner, all pending |
| logic     | pass    | 6 of 6             | three ring cells at both fresh corners                         |
| arcs      | pass    | 90 of 90           | capacitance is compared only roughly by sign-off               |
| reference | pass    | 1 of 1             | tt_1p20V_125C is not compared, because the kit ships no such corner |
| rebuilt   | pass    | 2 of 2             | CI sample of the three ring cells at both fresh corners, 0 entries differ |

## 2 Accuracy

The accuracy figures of the run are given in the following table. An arc error is the table value against sign-off's own ngspice run, as a share of the latter.

| Figure                                                      | Value  | Bound |
|-------------------------------------------------------------|--------|-------|
| kit median error of delay and slew, typ_1p20V_25C (plain)   | 5.26 % | 25 %  |
| worst arc error on the grid, typ_1p20V_25C                  | 0.78 % (inv_1 A→Y fall_transition) | 5 % or 2 ps |
| worst arc error between grid points, typ_1p20V_25C          | 2.05 % (inv_1 A→Y rise_transition) | 5 % or 2 ps |
| worst arc error on the grid, tt_1p20V_125C                  | 0.62 % (inv_1 A→Y fall_transition) | 5 % or 2 ps |
| worst arc error between grid points, tt_1p20V_125C          | 1.77 % (nor2_1 B→Y fall_transition) | 5 % or 2 ps |

Of the 80 delay and slew values compared, 66 lie below sign-off's own run. The shared index was refined at tt_1p20V_125C (see the grid report). `btikit grid --corner typ_1p20V_25C --check -j 8` simulated all 7,700 midpoints of the same index at typ_1p20V_25C and found none beyond its limit, the worst at 0.76 of it (sg13g2_inv_1 A→Y cell_rise at 957.3 ps and 24.17 fF).
