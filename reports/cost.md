# Run cost

## 1 CI on two cores

`.ci/run` was run on a clean clone of main under `taskset -c 0,1`, with an empty HOME and no Cargo cache, so the crate downloads are included. It ended with `SIGNOFF OPEN` in 2 min 12 s of wall time, and in 2 min 39 s when run again after the last change to the Yosys check. The steps of the first of these runs were timed once more one by one in the same clone, after the build, and are given in the following table.

| Step                                                    | Command                           | Wall time, 2 cores |
|---------------------------------------------------------|-----------------------------------|--------------------|
| crate download and release build                        | `cargo build --release --locked`  | 1 min 20 s         |
| test build and every test                               | `cargo test --release --locked`   | 24 s (8.6 s when built) |
| netlists and the CI sample at both fresh corners        | `make sample`                     | 30.7 s             |
| sign-off, whole                                         | `signoff run signoff/bti.toml`    | 3.7 s              |
| whole CI                                                | `bash .ci/run`                    | 2 min 12 s, 2 min 39 s |

## 2 Libraries on eight cores

The full libraries are not rebuilt in CI. Their commands were run once on an 8-core machine, with the worker count given, and are listed in the following table.

| Stage                                   | Command                                   | ngspice runs | Wall time |
|-----------------------------------------|-------------------------------------------|--------------|-----------|
| threshold reference, both fresh corners | `btikit vth -j 3`                         | 4            | 1.2 s     |
| index refinement at tt_1p20V_125C       | `btikit grid --corner tt_1p20V_125C -j 8` | 245          | 102.0 s   |
| index check at typ_1p20V_25C            | `btikit grid --corner typ_1p20V_25C --check -j 8` | 115  | 91.1 s    |
| three cells at typ_1p20V_25C            | `btikit char --corner typ_1p20V_25C -j 8` | 65           | 23.8 s    |
| three cells at tt_1p20V_125C            | `btikit char --corner tt_1p20V_125C -j 8` | 65           | 24.6 s    |
