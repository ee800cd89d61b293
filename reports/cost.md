# Run cost

## 1 CI on two cores

`.ci/run` was run on a clean clone of main under `taskset -c 0,1`, with an empty HOME and no Cargo cache, so the crate downloads are included (`time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, with the lock copied beside the clone). At the commit that added the flip-flop constraint bisection (28eeaf3) it ended with `SIGNOFF OPEN` in 22 min 44 s of wall time, with 268 tests passed, none failed and 2 ignored, while a constraint grid check ran on the machine's other six cores. The figures of its steps, as that run printed them, are given in the following table.

| Step                                                    | Figure printed by the run            | Wall time, 2 cores |
|---------------------------------------------------------|--------------------------------------|--------------------|
| crate download and release build                        | cargo's `Finished` line              | 2 min 45 s         |
| build of the tests                                      | cargo's `Finished` line              | 39.6 s             |
| constraint tests: pass-rule cases, brackets, step convergence at three points | `tests/constraint.rs` result line | 167.5 s |
| fit tests: 2 mV NBTI run on nor11 and playback of six fitted laws | `tests/fit.rs` result line | 33.6 s             |
| ring tests: resolution, playback and regeneration of the ring table | `tests/ring.rs` result line | 40.9 s          |
| sequential tests: latch, known state, side-state order, capacitance against the small-signal average, step convergence | `tests/sequential.rs` result line | 30.3 s |
| CI sample (three gates and the clock arcs of sg13g2_dfrbp_1), typ_1p20V_25C | btikit char's summary line, 104 ngspice runs | 303.2 s |
| CI sample, tt_1p20V_125C                                | btikit char's summary line, 104 ngspice runs | 278.7 s |
| sign-off logic, eight cells at two corners              | sign-off's check line                | 79 s               |
| sign-off arcs, 364 items                                | sign-off's check line                | 131 s              |
| planted faults `delta_f_over_ft`, `nbti_on_nmos` and `exponent_quarter`, each an incremental rebuild in a copy | sign-off's faults line | 157 s |
| whole CI                                                | `time`                               | 22 min 44 s        |

The class-bound test took 0.01 s, because no setup or hold table is written to judge (`signoff/pending`, `btikit:constraints:tables`). With the setup table for rising D in the sample, each sample corner would add about 6 minutes on two cores (its eight sessions took 117 s to 125 s on eight cores, section 6). At the commit that added the flip-flops and latches the same whole CI took 19 min 03 s.

The sample still takes the largest share of the CI time. Before the sequential cells the same whole CI took 14 min 39 s and 16 min 01 s, and before the fit stage 10 min 50 s.

## 2 Libraries on eight cores

The full libraries are not rebuilt in CI. Their commands were run once on an 8-core machine, with the worker count given, and are listed in the following table.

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

A constraint point costs a reference transient, both ends of its bracket and about seven halvings, near 11 transients of 0.4 s (fast edges) to 1.9 s (2.5 ns edges) of one core at the 5 ps step. One table row of eight or nine points is one ngspice session. The runs are given in the following table, each on eight cores.

| Run                                                                 | Command                                                                 | Sessions | Wall time |
|---------------------------------------------------------------------|-------------------------------------------------------------------------|----------|-----------|
| refinement of the constraint index, tables of sg13g2_dfrbp_1, one round | `btikit grid --constraints --corner tt_1p20V_125C --rounds 1 --cells sg13g2_dfrbp_1 -j 8` | 60 | 682.1 s |
| constraints of sg13g2_dfrbp_1 and sg13g2_dfrbp_2 at typ_1p20V_25C, 8 × 8 | `make libraries JOBS=8`, first corner (btikit char's constraints line) | 108 | 1132.8 s |
| the whole typ_1p20V_25C library with them                           | `make libraries JOBS=8`, first corner (btikit char's summary line)     | 577 runs | 1538.1 s |
| CI sample at typ_1p20V_25C, with the setup table for rising D       | `make libraries JOBS=8`, first sample                                   | 112 runs | 220.2 s |
| constraints of sg13g2_dfrbp_1 and sg13g2_dfrbp_2 at tt_1p20V_125C, 8 × 8 | `make libraries JOBS=8`, second corner (btikit char's constraints line) | 108 | 1101.0 s |
| the whole tt_1p20V_125C library with them                           | `make libraries JOBS=8`, second corner (btikit char's summary line)    | 577 runs | 1478.9 s |
| CI sample at tt_1p20V_125C, with the setup table for rising D       | `make libraries JOBS=8`, second sample                                  | 112 runs | 226.6 s |
| the whole `make libraries JOBS=8`                                    | `time`                                                                  |          | 57 min 44 s |
| check of the 8 × 8 index at its midpoints, tables of sg13g2_dfrbp_1, on six cores beside a two-core CI run | `taskset -c 2-7 btikit grid --constraints --check --corner tt_1p20V_125C --cells sg13g2_dfrbp_1 -j 6` | 96 | 2069.5 s |
| class bound at all six points and at CI's two, both corners         | `cargo test --release --locked --test class_bound -- --include-ignored` | 32 | 5 min 09 s |

The flip-flop constraints of one corner, sg13g2_dfrbp_1 and sg13g2_dfrbp_2 on the 8 × 8 index, thus cost about 18.5 minutes on eight cores. sg13g2_sdfbbp_1, with 30 two-dimensional tables and two side states on most, was not run; from its share of the sessions it would add about 50 minutes a corner. The libraries and samples of this run missed the class bound and are not committed (`signoff/pending`, `btikit:constraints:tables`); the committed ones are those of the delay arcs, as before.

Three refinements were stopped before the one above and are not reported beyond this paragraph. The first took the tables of all three flip-flops and was stopped after 9 minutes of its first round, when its finished sessions put that round near 1.5 hours. The second, on sg13g2_dfrbp_1, was stopped after 10 minutes, when a review of the testbench found that a 2 ns reference pulse does not reach the rail at the slowest transitions (the reference pulse is now wider by its full ramp) and that 14 halvings left no room for the 6-digit offsets of the loop (now 15). The third was stopped 14 minutes in, early in its second round (the first round took about 12.5 minutes), and the index was written by a one-round run instead (696.8 s). That run was repeated (the row above) after its report's text was corrected to name the number of rounds that the command was given; it wrote the same index and the same midpoint figures.

