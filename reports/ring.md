# Ring oscillator measurement

The rings are inv11, nand11 and nor11 at tt, 1.2 V and 125 °C. Every figure below was printed by the command given beside it, run on the 8-core machine from the build of the commit that carries this report.

## 1 Chosen measurement

The frequency is taken from the rising crossings of n0 through VDD/2 (0.6 V), counted from zero. Each crossing time is found on a cubic laid through the four samples nearest the crossing. The chosen values are given in the following table.

| Quantity                   | Value                                                |
|----------------------------|------------------------------------------------------|
| crossings skipped, K       | 1                                                    |
| periods measured, M        | 2, f = 2 / (t[3] − t[1])                             |
| maximum step               | 5 ps                                                 |
| stop time                  | 5 periods of the ring at 50 mV on both devices: 3.35 ns (inv11), 5.70 ns (nand11), 6.35 ns (nor11) |
| regularity                 | each period of the window within 0.1 % of their mean |

## 2 Candidates

A candidate is kept when its resolution (the RMS residual of a straight line through Δf at 0 to 0.5 mV in 0.1 mV steps) is at most 1e-6 on both axes of all three rings. At a fixed K and M a larger step is cheaper, and at a fixed step fewer crossings are cheaper, so of the candidates run the cheapest kept is the one with the largest step and the fewest crossings. Steps between 5 ps and 6 ps, and 6 ps windows of more than three periods, were not run. A window of one period is refused by the measurement, because its regularity cannot be checked, and so is a window that starts at the first crossing. Before that second rule was added, the same command with K = 0 failed on the regularity rule, because the first period of nor11 was 0.5 % short of the window's mean. The first period of nand11 lies within 0.1 % of the settled ones, so the regularity rule alone would not keep the start out. The candidates that were run are listed in the following table, each with its worst ring axis and the ngspice time of one nor11 point (two sessions of six points each, with six sessions at once on the 8-core machine).

| Step | K | M | Worst resolution      | nor11 s a point | Verdict           | Command |
|------|---|---|-----------------------|-----------------|-------------------|---------|
| 6 ps | 1 | 2 | 1.21e-6 (inv11 dvn)   | 1.40, 1.42      | misses            | `btikit ring --resolution --step-ps 6 --skip 1 --periods 2 -j 6` |
| 6 ps | 1 | 3 | 1.31e-6 (inv11 dvn)   | 1.94, 1.64      | misses            | `btikit ring --resolution --step-ps 6 --skip 1 --periods 3 -j 6` |
| 5 ps | 0 | 2 | none                  | none            | refused, the first crossing comes from the start | `btikit ring --resolution --step-ps 5 --skip 0 --periods 2 -j 6` |
| 5 ps | 1 | 2 | 4.57e-7 (inv11 dvp)   | 1.82, 2.02      | kept, chosen      | `btikit ring --resolution --step-ps 5 --skip 1 --periods 2 -j 6` |
| 4 ps | 1 | 2 | 2.47e-7 (inv11 dvn)   | 2.03, 1.83      | kept, costlier    | `btikit ring --resolution --step-ps 4 --skip 1 --periods 2 -j 6` |
| 4 ps | 2 | 2 | 5.75e-7 (inv11 dvn)   | 2.53, 2.61      | kept, costlier    | `btikit ring --resolution --step-ps 4 --skip 2 --periods 2 -j 6` |
| 3 ps | 1 | 2 | 2.24e-7 (nor11 dvp)   | 2.30, 2.33      | kept, costlier    | `btikit ring --resolution --step-ps 3 --skip 1 --periods 2 -j 6` |
| 2 ps | 1 | 2 | 7.06e-8 (nor11 dvn)   | 3.77, 3.76      | kept, costlier    | `btikit ring --resolution --step-ps 2 --skip 1 --periods 2 -j 6` |
| 1 ps | 1 | 2 | 1.16e-8 (nand11 dvn)  | 7.90, 6.88      | kept, reference of section 4 | `btikit ring --resolution --step-ps 1 --skip 1 --periods 2 -j 6` |

The times are from runs that shared the machine, so they rank the candidates only roughly. Before the cubic was used, the crossing was taken on the straight line between the two samples around it, as ngspice's `meas` does. That version of the same command left 1.19e-6 (inv11 dvn) at 2 ps with K = 1 and M = 5, and 9.67e-7 (inv11 dvn) with M = 7, because the error of the straight line changes with the position of the crossing inside the step.

## 3 Resolution and fresh frequency

The resolution, the sensitivity and the fresh frequency of each ring with the chosen measurement are given in the following table, from `btikit ring --resolution -j 6`. The ngspice time is that of this run, with six sessions at once.

| Ring   | Axis | Resolution | Δf per mV  | f(0), GHz | ngspice s a point |
|--------|------|------------|------------|-----------|-------------------|
| inv11  | dvn  | 4.02e-7    | 1.12889e-3 | 1.6683946 | 0.58              |
| inv11  | dvp  | 4.57e-7    | 1.01527e-3 | 1.6683946 | 0.73              |
| nand11 | dvn  | 1.13e-7    | 8.52903e-4 | 0.9718653 | 2.04              |
| nand11 | dvp  | 1.54e-7    | 9.52013e-4 | 0.9718653 | 1.34              |
| nor11  | dvn  | 7.35e-8    | 1.02945e-3 | 0.8651549 | 2.38              |
| nor11  | dvp  | 4.10e-8    | 6.92949e-4 | 0.8651549 | 2.21              |

nor11 is 1.486 times as sensitive to its NMOS as to its PMOS over the resolution shifts.

## 4 Step convergence

The chosen step is compared with a 1 ps step at the same K and M (the last candidate of section 2) in the following table. The table's Δf is within 0.5 % of the finer deck, which is small beside the 5 % bound of the playback.

| Ring   | f(0) at 5 ps against 1 ps | Δf per mV, dvn | Δf per mV, dvp |
|--------|---------------------------|----------------|----------------|
| inv11  | −0.21 %                   | −0.39 %        | −0.43 %        |
| nand11 | −0.10 %                   | −0.33 %        | −0.32 %        |
| nor11  | −0.07 %                   | −0.28 %        | −0.14 %        |

## 5 Table and its cost

`btikit ring -j 8` wrote the 432 points of `models/ring_tt_1p20V_125C.csv` in 105.4 s of wall time (91.8 s in an earlier run of the same deck, which wrote the same file). The ngspice time of one point, averaged over the 144 points of each ring with eight sessions at once, is given in the following table.

| Ring   | ngspice s a point |
|--------|-------------------|
| inv11  | 0.6               |
| nand11 | 1.9               |
| nor11  | 2.0               |

## 6 Playback

`btikit ring --playback -j 3` simulated the eleven unseen points of each ring and compared the table's bilinear Δf with the simulated one. The worst error is 0.093 % of the simulated Δf (nor11 at 0 mV, 42 mV), against a bound of 5 %. The three grid points simulated again beside them, (0, 0), (−5, 50) and (50, −5) mV on each ring, differ from the committed frequencies by at most 1.24e-10, which is the rounding of the table to 10 significant digits.
