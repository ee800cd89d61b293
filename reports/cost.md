# Run cost

## 1 CI on two cores

`.ci/run` was run on a clean clone of main under `taskset -c 0,1`, with an empty HOME and no Cargo cache, so the crate downloads are included. With the CI sample of the three ring cells it ended with `SIGNOFF OPEN` in 9 min 44 s of wall time (`time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`). The two sample lines of that run's output give 198.5 s for typ_1p20V_25C and 195.9 s for tt_1p20V_125C. The steps were then timed once more one by one in the same clone, after the build, and are given in the following table.

| Step                                                    | Command                           | Wall time, 2 cores |
|---------------------------------------------------------|-----------------------------------|--------------------|
| crate download and release build                        | `cargo build --release --locked`  | 2 min 21 s (from the CI output) |
| every test, already built                               | `cargo test --release --locked`   | 12.5 s             |
| netlists and the three-cell CI sample at both fresh corners | `make sample JOBS=2`          | 6 min 25 s         |
| Yosys mapping of the six libraries                      | `btikit map --design tests/cases/yosys/parity_mux.v --top parity_mux ...` (as `make map` gives it) | 1.9 s |
| sign-off, whole                                         | `signoff run signoff/bti.toml`    | 5.1 s              |
| whole CI                                                | `bash .ci/run`                    | 9 min 44 s         |

The sample is 130 ngspice runs, 65 a corner, as btikit char printed them in that run; it takes most of the CI time. With sg13g2_inv_1 alone the same whole CI took 2 min 12 s and 2 min 39 s in two runs, and its sample step 30.7 s.

## 2 Libraries on eight cores

The full libraries are not rebuilt in CI. Their commands were run once on an 8-core machine, with the worker count given, and are listed in the following table.

| Stage                                   | Command                                   | ngspice runs | Wall time |
|-----------------------------------------|-------------------------------------------|--------------|-----------|
| threshold reference, both fresh corners | `btikit vth -j 3`                         | 4            | 1.2 s     |
| index refinement at tt_1p20V_125C       | `btikit grid --corner tt_1p20V_125C -j 8` | 245          | 102.0 s   |
| index check at typ_1p20V_25C            | `btikit grid --corner typ_1p20V_25C --check -j 8` | 115  | 91.1 s    |
| three cells at typ_1p20V_25C            | `btikit char --corner typ_1p20V_25C -j 8` | 65           | 23.8 s    |
| three cells at tt_1p20V_125C            | `btikit char --corner tt_1p20V_125C -j 8` | 65           | 24.6 s    |

## 3 Ring table

The ring table (432 points, 144 a ring) was written on the 8-core machine with eight workers, and once more on two cores under `taskset -c 0,1` into a scratch path. The two tables hold the same rows, although the eight workers split each ring into three sessions and the two workers ran one session a ring. The runs are listed in the following table.

| Command                                              | Cores | Sessions | Wall time | ngspice s a point (inv11, nand11, nor11) |
|------------------------------------------------------|-------|----------|-----------|------------------------------------------|
| `btikit ring -j 8`                                   | 8     | 9        | 105.4 s   | 0.6, 1.9, 2.0                            |
| `taskset -c 0,1 btikit ring -j 2 --out <scratch>`    | 2     | 3        | 335.8 s   | 0.6, 1.7, 1.9                            |

The plan budgeted 8 minutes on eight cores and 30 minutes on two for this table. The cubic crossing lets a 5 ps step meet the resolution, and the measurement holds 5 periods in place of 20, so it costs about a fifth of the budget on either machine.
