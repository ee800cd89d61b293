# Run cost

## 1 CI on two cores

`.ci/run` was run on a clean clone of main under `taskset` on two cores, with an empty HOME and no Cargo cache, so the crate downloads are included (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` with CI=true and the lock beside the clone). At the commit that adds the timed paths and the flow (113c284) it ended with `SIGNOFF PASS` in 31 min 42 s of wall time, with 383 tests passed, none failed and 8 ignored. For all of it `btikit flow -j 6` ran on the other six cores (section 10). The figures of its steps, as that run printed them, are given in the following table.

| Step                                                    | Figure printed by the run            | Wall time, 2 cores |
|---------------------------------------------------------|--------------------------------------|--------------------|
| crate download and release build                        | cargo's `Finished` line              | 2 min 29 s         |
| build of the tests                                      | cargo's `Finished` line              | 47.0 s             |
| aged corner tests: audit, each shift alone at 28 edges, the recovery change against aged transients | `tests/aged.rs` result line | 29.3 s |
| class bound at CI's two points, three corners' libraries (every setup and hold table left out and listed) | `tests/class_bound.rs` result line | 0.12 s |
| constraint tests: flip-flop and latch pass-rule cases, brackets, removal halving, step convergence, wider pulses | `tests/constraint.rs` result line | 132.4 s |
| derate tests with OpenSTA                               | `tests/derate.rs` result line        | 0.57 s             |
| history check at CI's two points, five cells (tables left out and listed), clocked and gate histories | `tests/history.rs` result line | 0.15 s |
| fit tests                                               | `tests/fit.rs` result line           | 27.6 s             |
| ring tests                                              | `tests/ring.rs` result line          | 33.4 s             |
| sequential tests                                        | `tests/sequential.rs` result line    | 24.3 s             |
| path tests: the 1 ps second simulation, the opposite edge, a library 20 % slow | `tests/paths.rs` result line | 55.4 s |
| flow and root tests                                     | `tests/flow.rs` and `tests/root.rs` result lines | 0.33 s |
| CI sample at typ_1p20V_25C: three gates, the clock arcs of sg13g2_dfrbp_1 and its recovery and removal tables on the sample index | btikit char's summary line, 106 ngspice runs | 339.0 s |
| CI sample at tt_1p20V_125C, the same                    | btikit char's summary line, 106 ngspice runs | 333.8 s    |
| CI sample at tt_1p20V_125C_bti10y: three gates and the clock arcs of sg13g2_dfrbp_1 | btikit char's summary line, 104 ngspice runs | 220.3 s |
| timed paths: the sample just written and the committed library of each corner, 24 benches | btikit paths' summary line | 87.1 s |
| sign-off logic, eight cells at three corners            | sign-off's check line                | 103 s              |
| sign-off arcs, 615 items                                | sign-off's check line                | 187 s              |
| planted faults `delta_f_over_ft`, `nbti_on_nmos`, `exponent_quarter` and `aged_unshifted`, each an incremental rebuild in a copy | sign-off's faults line | 220 s |
| whole CI                                                | the run's own clock                  | 31 min 42 s        |

Earlier runs of the same kind, under `taskset -c 0,1` and, but for a68d4b2, while runs of `btikit char` went on the other six cores, are given in the following table.

| Commit  | State                                                                                   | Wall time   |
|---------|-----------------------------------------------------------------------------------------|-------------|
| 0610aa6 | delay index over both fresh corners, tables written again at three corners, derate written again; 436 tests passed, none failed, 8 ignored; sign-off logic 181 s, arcs 296 s, four faults 398 s; a six-core run of the same commit (24 min 11 s) shared the machine for its first 24 minutes, and a two-job cargo build ran beside it for about a minute | 49 min 39 s |
| 12dc00f | pulse widths on their own axis with the check of wider pulses, one Liberty reader, the derate sense rule by stage; 424 tests passed, none failed, 8 ignored; a six-core run of the same commit (21 min 26 s) shared the machine for its first 22 minutes | 46 min 12 s |
| 82253f1 | aged corner and derates, before the timed paths (samples 266 s and 295 s slowed by a local `make signoff` beside it for 11 minutes; sign-off arcs 184 s, four faults 189 s); a documents-only commit on top of it, 24e3b59, took 29 min 40 s on an otherwise idle machine | 28 min 49 s |
| a68d4b2 | constraint tables of the three flip-flops less their setup and hold; two corners (samples 266.1 s and 295.3 s, sign-off logic 49 s, arcs 400 items 87 s, three faults 94 s), on an otherwise idle machine | 17 min 57 s |
| ce5aada | setup and hold of sg13g2_dfrbp_1 left out; sample with its recovery and removal tables (samples 332.9 s and 266.8 s) | 19 min 40 s |
| 4713075 | constraint tables of sg13g2_dfrbp_1 written by the new search; sample with its setup table of rising D and hold table of falling D on the sample index (samples 299.1 s and 282.0 s, class bound at CI's two points 25.0 s) | 19 min 32 s |
| 4720be0 | the earlier bisection; setup table of rising D sampled on the full index at typ_1p20V_25C alone (1111.2 s for that table) | 46 min 47 s |

Before that, the CI run without the setup table and the class-bound points took 26 min 37 s, at the commit that added the flip-flops and latches 19 min 03 s, before the sequential cells 14 min 39 s and 16 min 01 s, and before the fit stage 10 min 50 s.

## 2 Libraries on eight cores

The full libraries are not rebuilt in CI. Their commands were run once on an 8-core machine, with the worker count given, and are listed in the following table. These are the runs of the delay arcs alone; the committed libraries now also hold sg13g2_dfrbp_1's constraint tables, whose runs are in section 6.

| Stage                                   | Command                                   | ngspice runs | Wall time |
|-----------------------------------------|-------------------------------------------|--------------|-----------|
| threshold reference, both fresh corners | `btikit vth -j 3`                         | 4            | 1.2 s     |
| refinement of both indices at tt_1p20V_125C | `btikit grid --corner tt_1p20V_125C -j 8` | 2008 | 1415.9 s |
| gate index check at typ_1p20V_25C, before the sequential cells | `btikit grid --corner typ_1p20V_25C --check -j 8` | 115 | 91.1 s |
| eight cells at typ_1p20V_25C            | `btikit char --corner typ_1p20V_25C -j 8` | 469          | 490.3 s   |
| eight cells at tt_1p20V_125C            | `btikit char --corner tt_1p20V_125C -j 8` | 469          | 407.4 s   |
| CI sample at typ_1p20V_25C              | `btikit char --corner typ_1p20V_25C --cells <sample> -j 8` | 104 | 111.5 s |
| both indices checked at typ_1p20V_25C, beside a two-core CI run | `taskset -c 2-7 btikit grid --corner typ_1p20V_25C --check -j 6` | 846 | 27 min 03 s |

## 3 Ring table

The ring table (432 points, 144 a ring) was written on the 8-core machine with eight workers, and once more on two cores under `taskset -c 0,1` into a scratch path. The two tables hold the same rows, although the eight workers split each ring into three sessions and the two workers ran one session a ring. The runs are listed in the following table.

| Command                                              | Cores | Sessions | Wall time | ngspice s a point (inv11, nand11, nor11) |
|------------------------------------------------------|-------|----------|-----------|------------------------------------------|
| `btikit ring -j 8`                                   | 8     | 9        | 105.4 s   | 0.6, 1.9, 2.0                            |
| `taskset -c 0,1 btikit ring -j 2 --out <scratch>`    | 2     | 3        | 335.8 s   | 0.6, 1.7, 1.9                            |

The plan budgeted 8 minutes on eight cores and 30 minutes on two for this table. The cubic crossing lets a 5 ps step meet the resolution, and the measurement holds 5 periods in place of 20, so it costs about a fifth of the budget on either machine.

## 4 Synthetic logs and fits

The six committed logs (288 ring points, 48 a case) were written by the direct generator with six workers on the 8-core machine, twice, and the two runs gave the same count at every record. The table generator and the fits take well under a second. The runs are listed in the following table.

| Command                                   | Cores | Sessions | Wall time |
|-------------------------------------------|-------|----------|-----------|
| `btikit synth -j 6` (first run)           | 6     | 6        | 146.0 s   |
| `btikit synth -j 6` (second run)          | 6     | 6        | 134.7 s   |
| `btikit synth --generator table`          | 1     | none     | 0.0 s     |
| `make fits` (seven reports)               | 1     | none     | under 1 s |

The plan budgeted 6 minutes on eight cores for these logs. The fit tests of CI run 35 ngspice points (the 2 mV NBTI run and the playback of six fitted laws) and took 30.0 s within a full `cargo test --release --locked` on the 8-core machine.

## 5 Flip-flops and latches

The five sequential cells take their own index, because each of their transients holds a stimulus of several vectors before the timed edge and costs about 1.5 s of one core, against a fraction of a second for a gate. The refinement that wrote both indices (`btikit grid --corner tt_1p20V_125C -j 8`, 1415.9 s) spent 170.7 s on the gates, which came out at the same 12 × 12 index as before, and 1245.0 s on the sequential cells, whose index grew from 5 × 5 through 8 × 7 to 9 × 9 in three rounds and 1763 ngspice runs (`reports/grid.md`, section 2). The libraries of both fresh corners and the CI sample were then written by `make libraries JOBS=8` in 18 min 30 s, with the runs of section 2.

Two earlier refinements were stopped and are not reported. The first was stopped in its third round after 21 minutes, when the side states of the asynchronous arcs were changed to the slower level of D of a trial run and the release arc of sg13g2_dllrq_1 was added. The second took the slew of the side state with the greatest delay, which jumps where that state changes, and was in its fourth round, at about 21 × 15 points, when it was stopped after 41 minutes.

The CI sample adds the two clock arcs of sg13g2_dfrbp_1 (four sessions a transition, 36 in all) to the three gates. At typ_1p20V_25C the sample took 111.5 s on eight cores, of which about 24 s are the gates (section 2).

## 6 Flip-flop constraints

One ngspice session searches one whole constraint table, its rows in order, with each point predicted from its neighbours (constraint datasheet, section 3). A point costs its reference transient, where the rule has a delay limit, and the trials of its search, at 0.4 s (fast edges) to 1.9 s (2.5 ns edges) of one core each at the 5 ps step. `btikit char` prints the sessions, points and transients of each cell's constraints. The runs of the search on the refined 17 × 13 index are given in the following table, each on eight cores.

| Run                                                     | Command                                                                  | Sessions | Points | Transients (a point) | Wall time |
|---------------------------------------------------------|--------------------------------------------------------------------------|----------|--------|----------------------|-----------|
| constraints of sg13g2_dfrbp_1 at tt_1p20V_125C          | `btikit char --corner tt_1p20V_125C --constraints sg13g2_dfrbp_1 -j 8` (its constraints lines) | 12 | 1428 | 8499 (5.95) | 885.8 s |
| the whole tt_1p20V_125C library with them               | the same command (its summary line)                                      | 481 runs | | | 1272.0 s |
| constraints of sg13g2_dfrbp_1 at typ_1p20V_25C          | `btikit char --corner typ_1p20V_25C --constraints sg13g2_dfrbp_1 -j 8` (its constraints lines) | 12 | 1428 | 8620 (6.04) | 897.0 s |
| the whole typ_1p20V_25C library with them               | the same command (its summary line)                                      | 481 runs | | | 1153.1 s |

Six of the twelve sessions are whole 221-point tables, so the wall time of the constraints is that of the slowest table and two of the eight cores idle after the pulse-width tables end. The search that these runs replace bisected each row from the whole bracket or from an 8 ps bracket around the row's extrapolation, and took 11.1 transients a point on the setup table of rising D at tt_1p20V_125C (2,457 for 221 points), 84 sessions and 1729.0 s for the constraints at tt_1p20V_125C and 1779.5 s at typ_1p20V_25C.

Every value of the new tables lies within 0.25 ps of the earlier search's but two at typ_1p20V_25C (`cargo test --release --locked --test class_bound constraint_tables_agree_with_the_earlier_search -- --ignored`, which compares with the libraries of 1581ec2): setup of rising D at 1621.6 ps and 18.6 ps moved from 468.321 ps to 468.577 ps (0.256 ps), and hold of rising D at 1178.7 ps and 63.4 ps from −203.943 ps to −203.662 ps (0.281 ps). Both stand on the pending list. The worst of every other table lies between 0.127 ps and 0.242 ps.

Earlier runs on the same index are given in the following table. They used the search that these runs replace.

| Run                                                                 | Command                                                                 | Sessions | Wall time |
|---------------------------------------------------------------------|-------------------------------------------------------------------------|----------|-----------|
| refinement of the constraint index, tables of sg13g2_dfrbp_1, four rounds, seven cores | `btikit grid --constraints --corner tt_1p20V_125C --rounds 4 --cells sg13g2_dfrbp_1 -j 7` | 456 | 6863.7 s |
| class bound at all six points and at CI's two, both corners, four cores | `taskset -c 0-3 cargo test --release --locked --test class_bound -- --include-ignored` | 16 | 133.3 s |

The four refinement rounds took 806.1 s, 1278.5 s, 3066.0 s and 1713.1 s; a round simulates only the points that earlier rounds of the same command did not. The earlier 8 × 8 index (one refinement round, 682.1 s) gave tables of sg13g2_dfrbp_1 and sg13g2_dfrbp_2 that missed the class bound; their `make libraries JOBS=8` took 57 min 44 s with 1132.8 s and 1101.0 s of constraints a corner (108 sessions each), and a check of that index at its 987 midpoints took 2069.5 s on six cores. Three refinements before that one were stopped early: one on all three flip-flops, whose first round was heading for 1.5 hours, one stopped by a review of the testbench (the reference pulse now wider by its full ramp), and one stopped early in its second round. None of the three wrote a file.

The tables of sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 that the libraries hold were written later (section 7). The setup and hold tables of sg13g2_sdfbbp_1, 24 table sessions of D, SCD and SCE, would cost about an hour a corner on eight cores at the rate of section 7 and were not run.

## 7 State before the edges

The runs of the history check of sg13g2_dfrbp_1 are given in the following table. The setup and hold tables of sg13g2_dfrbp_1 missed the check and were left out, so both fresh libraries were written again without them.

| Run                                                              | Command                                                                  | Cores | Wall time |
|------------------------------------------------------------------|--------------------------------------------------------------------------|-------|-----------|
| six grid points with both benches, two points under seven histories, tt_1p20V_125C | `cargo test --release --locked --test history history_runs -- --ignored` | 2 | 128.7 s |
| history check at twelve points of each fresh corner, on the libraries of section 6 | `cargo test --release --locked --test history twelve -- --ignored` | 4 | 79.5 s |
| tt_1p20V_125C without the setup and hold of sg13g2_dfrbp_1, beside a two-core CI run | `btikit char --corner tt_1p20V_125C --constraints sg13g2_dfrbp_1 --leave-out sg13g2_dfrbp_1:setup_rising sg13g2_dfrbp_1:hold_rising -j 6` | 6 | 1088.2 s (constraints 705.5 s, 8 sessions, 5.97 transients a point) |
| typ_1p20V_25C without them, started while the tt_1p20V_125C run was in its constraints | `btikit char --corner typ_1p20V_25C --constraints sg13g2_dfrbp_1 --leave-out sg13g2_dfrbp_1:setup_rising sg13g2_dfrbp_1:hold_rising -j 6` | 6 | 1082.4 s (constraints 604.3 s, 8 sessions, 6.10 transients a point) |
| CI sample at tt_1p20V_125C with the recovery and removal tables of RESET_B | `btikit char --corner tt_1p20V_125C --cells <sample> --sample-index -j 2` | 2 | 302.0 s (constraints 102.4 s, 9.72 transients a point) |
| six grid points of sg13g2_dfrbp_2 at both fresh corners, with the bench as written and the falling clock 10 ns before | `cargo test --release --locked --test history history_runs_of_dfrbp_2 -- --ignored` | 2 | 243.7 s |
| trial run, setup tables of sg13g2_dfrbp_2 in a scratch library at each fresh corner, both corners at once | `btikit char --corner CORNER --cells sg13g2_dfrbp_2:CLK:setup_rising.D.rise:setup_rising.D.fall --out <scratch> -j 3` | 3 each | 970.8 s and 974.4 s (constraints 875.9 s and 880.2 s, 5.92 and 5.96 transients a point) |

The remaining tables of both runs equal those of section 6 value for value, since the search of each table runs alone in its own session.

The libraries were then written with the tables of all three flip-flops but the setup and hold, as the Makefile's `make libraries` writes them, one corner after the other with the second started when the first had its last sessions running. The runs are given in the following table, on eight cores.

| Corner        | Command | Constraints (sessions, points, transients a point) | Wall time of the constraints | Whole library |
|---------------|---------|----------------------------------------------------|------------------------------|---------------|
| tt_1p20V_125C | `btikit char --corner tt_1p20V_125C --constraints sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 --leave-out <LEFT_OUT> -j 8` | sg13g2_dfrbp_1 8, 544, 5.97; sg13g2_dfrbp_2 8, 544, 5.98; sg13g2_sdfbbp_1 14, 1462, 6.01 | 2050.9 s | 2395.4 s |
| typ_1p20V_25C | the same at typ_1p20V_25C | sg13g2_dfrbp_1 8, 544, 6.10; sg13g2_dfrbp_2 8, 544, 6.08; sg13g2_sdfbbp_1 14, 1462, 6.09 | 1862.2 s | 2383.5 s |

The two runs overlapped for about 27 minutes, so each ran on fewer than eight cores for part of its time. The non-sequential setup table of sg13g2_sdfbbp_1 was the slowest session of each run, near 17 and 18 minutes of one core.

## 8 Latches and the other setup and hold probes

The setup and hold benches of sg13g2_sdfbbp_1 and both latches were probed against the history check before any of their tables was characterised (constraint datasheet, section 6). The probes are given in the following table, on eight cores.

| Run                                                              | Command                                                                  | Wall time |
|------------------------------------------------------------------|--------------------------------------------------------------------------|-----------|
| six grid points of sg13g2_sdfbbp_1, D on the functional path, both benches, both fresh corners | `cargo test --release --locked --test history history_runs_of_sdfbbp_1 -- --ignored` | 114.2 s |
| six grid points of each latch, both benches, both fresh corners, each search from the whole bracket | `cargo test --release --locked --test history history_runs_of_latches -- --ignored` | 98.8 s |

Both missed, so none of the 32 setup and hold sessions of these cells (24 of sg13g2_sdfbbp_1, 4 of each latch) was run. Both fresh libraries were then written again with the recovery, removal and pulse-width tables of the latches added, one corner after the other, as `make libraries` writes them. The runs are given in the following table, on eight cores.

| Corner        | Command | Constraints (sessions, points, transients a point) | Wall time of the constraints | Whole library |
|---------------|---------|----------------------------------------------------|------------------------------|---------------|
| tt_1p20V_125C | `btikit char --corner tt_1p20V_125C --constraints <CONSTRAINED> --leave-out <LEFT_OUT> -j 8` | sg13g2_dfrbp_1 8, 544, 5.97; sg13g2_dfrbp_2 8, 544, 5.99; sg13g2_sdfbbp_1 14, 1462, 6.01; sg13g2_dlhq_1 2, 34, 8.18; sg13g2_dllrq_1 5, 493, 5.60 | 1797.2 s (37 sessions) | 2142.9 s (506 ngspice runs) |
| typ_1p20V_25C | the same at typ_1p20V_25C, started when the first had ended | sg13g2_dfrbp_1 8, 544, 6.10; sg13g2_dfrbp_2 8, 544, 6.07; sg13g2_sdfbbp_1 14, 1462, 6.09; sg13g2_dlhq_1 2, 34, 8.26; sg13g2_dllrq_1 5, 493, 5.63 | 1885.3 s (37 sessions) | 2285.2 s (506 ngspice runs) |

The constraints of the flip-flops and latches of one fresh corner thus cost about 30 minutes on eight cores, of which the last 10 minutes run the non-sequential setup table of sg13g2_sdfbbp_1 alone (near 19 minutes of one core). The typ_1p20V_25C run shared the machine for its first 25 minutes with the check of the constraint index on the latches' tables at tt_1p20V_125C (`btikit grid --constraints --check --corner tt_1p20V_125C --cells <the latches' recovery, removal and pulse-width tables> -j 4`, 7 sessions, 1256 midpoints, 1525.3 s), so it ran on fewer than eight cores then. The recovery, removal and non-sequential tables of both runs equal those of section 7 value for value; the pulse-width tables moved by up to 0.250 ps at tt_1p20V_125C and 0.323 ps at typ_1p20V_25C (compared with the libraries of 7e5972c), because the deck now keeps both ramps of a pulse shorter than its ramps at their slope (constraint datasheet, section 3).

## 9 Aged corner and derates

The aged corner and its derates were run on eight cores after both fresh corners, as given in the following table.

| Run | Command | Wall time |
|-----|---------|-----------|
| end-of-life shift file | `btikit age` | under 1 s |
| aged library, constraints seeded from tt_1p20V_125C where a table has one side state | `btikit char --corner tt_1p20V_125C_bti10y --constraints <CONSTRAINED> --leave-out <LEFT_OUT> -j 8` | 1935.2 s (506 ngspice runs; constraints 1613.6 s, 37 sessions: sg13g2_dfrbp_1 8, 544, 6.24; sg13g2_dfrbp_2 8, 544, 6.24; sg13g2_sdfbbp_1 14, 1462, 6.00; sg13g2_dlhq_1 2, 34, 8.15; sg13g2_dllrq_1 5, 493, 5.76 sessions, points and transients a point) |
| aged CI sample: the three gates and the clock arcs of sg13g2_dfrbp_1 | `btikit char --corner tt_1p20V_125C_bti10y --cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_dfrbp_1:CLK --sample-index --out liberty/sample/tt_1p20V_125C_bti10y.lib -j 8` | 62.3 s (104 ngspice runs); a first sample of sg13g2_inv_1 and the clock arcs alone (45.3 s) could not be mapped by Yosys, whose ABC step needs three gate kinds |
| derate report and Tcl, 98 constraint points searched again at both corners | `btikit derate --corner tt_1p20V_125C_bti10y -j 8` | 705.6 s (an identical run before the report's index format was mended took 811.0 s beside the second simulation below) |
| second simulation of each shift alone, 28 edges | `cargo test --release --test aged aged_delays_agree_with_each_shift_alone`, four workers beside the derate run | 30.9 s |

Two earlier derate runs stopped: the first when the own bisection of a pulse-width side state, run on the three reported points alone, reached its trial limit (each side state is now bisected over its whole table), and the second when the fresh search of the RESET_B pulse width of sg13g2_dllrq_1 at 2.5074 ns failed (a failed point now gives no change and is listed in the report). The flip-flop and latch constraints of one corner thus cost about 27 to 31 minutes on eight cores, and a whole corner about 32 to 38 minutes.

## 10 Flow and timed paths

`btikit flow -j 8` was run on a fresh clone of 98547fc on the 8-core machine, after `make build`, with `/usr/bin/time`. That commit's flow had no paths stage yet, so the paths stage was run afterwards in the same clone at c516606 (`btikit flow --stages paths -j 8`). Development builds and tests, among them single ngspice runs of the path benches, ran beside the flow on two cores at low priority (nice 10 to 19). The stage times that the flow printed are given in the following table.

| Stage | Writes | Wall time, 8 workers |
|-------|--------|----------------------|
| vth | `models/vth_<corner>.toml`, `reports/vth.md` | 0.7 s |
| ring | `models/ring_tt_1p20V_125C.csv` | 74.7 s |
| fit | `reports/fit/`, six logs and the drift pair | under 0.1 s |
| age | `models/shift_tt_1p20V_125C_bti10y.toml` | under 0.1 s |
| netlist | `build/<corner>/`, eight cells at three corners | under 0.1 s |
| char | `liberty/<corner>.lib`, three corners (1974.1 s, 1846.6 s and 1909.7 s; constraints 1665.4 s, 1578.7 s and 1648.2 s) | 5730.3 s |
| derate | `reports/derate_tt_1p20V_125C_bti10y.md`, `sta/derate_tt_1p20V_125C_bti10y.tcl` | 829.7 s |
| paths | `reports/paths.md`, twelve path benches | 18.5 s |
| flow of 98547fc, stages vth to derate | | 6635.4 s (1 h 50 min 35 s) |

With the paths stage the flow thus takes about 6654 s, or 1 h 51 min, on eight cores; the whole flow at one commit was not timed in one run. After both runs `git status` in the clone showed no change: the flow wrote every committed model, report, library, derate file and the path report byte for byte.

`btikit paths -j 2` on the three committed libraries took 38.2 s to 56.3 s on two cores beside the flow (twelve benches of about 6 s of ngspice each, mapping and OpenSTA under 1 s a library).

## 11 Pulse widths with one pass region

The search of a pulse width now runs six wider pulses at every point (section 3 of the constraint datasheet), and the pulse-width tables take an axis of their own. The runs of this change are given in the following table, on eight cores.

| Run | Command | Wall time |
|-----|---------|-----------|
| pulse-width axis over both fresh corners, three rounds, 150 sessions (2250 points), four workers a corner; for its first 17 minutes the delay refinement below ran beside it | `btikit grid --constraints --pulse -j 8` | 3548.3 s (rounds 2767.2 s, 668.6 s and 112.0 s) |
| tt_1p20V_125C library, the 25 pulse-width sessions on the 23-point axis and every delay table, the 12 two-axis constraint tables taken from the committed library, beside the typ_1p20V_25C run | `btikit char --corner tt_1p20V_125C --constraints <CONSTRAINED> --leave-out <LEFT_OUT> --reuse liberty/tt_1p20V_125C.lib -j 5` | 2369.1 s (494 ngspice runs; constraints 1523.1 s at 12.98 to 13.47 transients a point, one restart) |
| typ_1p20V_25C library, the same, beside the tt_1p20V_125C run and then the aged run (ten workers on eight cores from the 45th minute) | the same at typ_1p20V_25C with `-j 3` | 4252.1 s (494 ngspice runs; constraints 2809.2 s at 12.98 to 13.77 transients a point, two restarts) |
| tt_1p20V_125C_bti10y library, the same, its pulse widths seeded from tt_1p20V_125C where a table has one side state, started when the tt_1p20V_125C run ended | the same at tt_1p20V_125C_bti10y with `-j 7` | 2238.1 s (494 ngspice runs; constraints 1499.8 s at 12.48 to 13.56 transients a point, no restart) |
| derate report and Tcl from the three written libraries | `btikit derate --corner tt_1p20V_125C_bti10y -j 8`, beside test runs on two cores for its last 20 minutes | failed after 2135.7 s, when ngspice aborted a transient of the RESET_B pulse width of sg13g2_sdfbbp_1 at its stop, which the runner now takes (constraint datasheet, section 3); nothing was written |
| timed paths on the three written libraries, twelve benches | `btikit paths -j 2`, beside the derate run | 64.3 s; `reports/paths.md` came out unchanged, because no delay table changed |

The delay tables and the two-axis constraint tables of the three libraries came out value for value as before, so each library changed only in its generator line, its pulse-width template and its 13 pulse-width tables. Without `--reuse` a library would also search its two-axis tables again, which took most of the 1797.2 s to 1885.3 s of a corner's constraints on eight cores (section 8), and its generator line would not name the earlier library; that run was not made. A pulse-width point costs about 13 transients where it cost about 6: its reference, about six trials of the search and the six wider pulses. Two runs were stopped and are not reported as results. A first run of the pulse-width refinement was stopped after 16 of its 50 first-round sessions (35 minutes), when a read-only review found that a value whose wider pulse crosses a decade would have been refused and the run lost. The refinement of the delay index over both fresh corners (`btikit grid --from-committed -j 6`) ran beside the pulse-width runs for 56 minutes and was stopped after the gates of both corners and about 190 of the 731 sequential sessions at typ_1p20V_25C, because at that rate it would not have ended in time for the libraries. Its first round holds about 1700 ngspice runs; the earlier refinement at one corner took 85 sequential runs a minute on eight cores, so the round would take about 20 minutes on an otherwise idle machine, which was not measured.

## 12 Delay indices over both fresh corners

The delay and slew indices were refined over both fresh corners from the committed ones, and the libraries were written again on them with every constraint table taken from the committed libraries. The runs are given in the following table, on eight cores.

| Run | Command | Wall time |
|-----|---------|-----------|
| both indices over typ_1p20V_25C and tt_1p20V_125C, two rounds of the sequential group (731 sessions a corner and round) and one of the gates (115 a corner) | `btikit grid --from-committed -j 7` | 4774.7 s (3154 ngspice runs; gates 192.0 s and 188.4 s, sequential cells 1568.5 s and 2128.2 s in the first round and 404.4 s and 292.8 s in the second) |
| tt_1p20V_125C library, delay tables of eight cells, 12 two-axis tables and 13 pulse widths taken, beside the two runs below | `btikit char --corner tt_1p20V_125C --constraints <CONSTRAINED> --leave-out <LEFT_OUT> --reuse liberty/tt_1p20V_125C.lib -j 3` | 1306.1 s (469 ngspice runs) |
| typ_1p20V_25C library, the same | the same at typ_1p20V_25C with `-j 3` | 1313.1 s (469 ngspice runs) |
| tt_1p20V_125C_bti10y library, the same, alone for its last 14 minutes but for a CI run started in its last two | the same at tt_1p20V_125C_bti10y with `-j 2` | 2152.2 s (469 ngspice runs) |
| derate report and Tcl from the three libraries, 98 constraint points compared and one failed (pending list), beside CI tests on four to six cores for its first 37 minutes and the three CI samples below for 14 of its last 17 | `btikit derate --corner tt_1p20V_125C_bti10y -j 8` | 2774.4 s |
| CI sample libraries of the three corners, on the sequential index with its tenth load, all three at once | `btikit char --corner CORNER --cells <SAMPLE> --sample-index --out liberty/sample/CORNER.lib -j 2` | 832.2 s, 825.7 s and 620.6 s (106, 106 and 104 ngspice runs) |
| timed paths on the three libraries, twelve benches | `btikit paths -j 8` | 25.7 s; `reports/paths.md` came out unchanged |

The first sequential round took 3696.7 s of the two corners on seven workers, where section 11 estimated about 20 minutes from the rate of the earlier refinement at one corner; that estimate was about a third of what was measured, and the cause of the difference was not traced. The machine also ran cargo builds and tests on one or two cores for parts of the refinement. The delay and slew values at the earlier nine loads came out value for value, and the gates' tables and every constraint table were unchanged.
