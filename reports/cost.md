# Run cost

## 1 CI on two cores

`.ci/run` was run on a clean clone of main under `taskset -c 0,1`, with an empty HOME and no Cargo cache, so the crate downloads are included. It ended with `SIGNOFF OPEN` in 2 min 12 s of wall time. The steps were timed once more one by one in the same clone, after the build, and are given in the following table.

| Step                                                    | Command                           | Wall time, 2 cores |
|---------------------------------------------------------|-----------------------------------|--------------------|
| crate download and release build                        | `cargo build --release --locked`  | 1 min 34 s         |
| test build and every test                               | `cargo test --release --locked`   | 25 s (10.6 s when built) |
| netlists and the CI sample at both fresh corners        | `make sample`                     | 9.5 s              |
| sign-off, whole                                         | `signoff run signoff/bti.toml`    | 3.9 s              |
| whole CI                                                | `bash .ci/run`                    | 2 min 12 s         |

## 2 Libraries on eight cores

The full libraries are not rebuilt in CI. Their commands were run once on an 8-core machine, with the worker count given, and are listed in the following table.

| Stage                                   | Command                                   | ngspice runs | Wall time |
|-----------------------------------------|-------------------------------------------|--------------|-----------|
| threshold reference, both fresh corners | `btikit vth -j 3`                         | 4            | 1.2 s     |
| index refinement at tt_1p20V_125C       | `btikit grid --corner tt_1p20V_125C -j 3` | 245          | 97.9 s    |
| index check at typ_1p20V_25C            | `btikit grid --corner typ_1p20V_25C --check -j 3` | 115  | 81.2 s    |
| three cells at typ_1p20V_25C            | `btikit char --corner typ_1p20V_25C -j 6` | 65           | 13.3 s    |
| three cells at tt_1p20V_125C            | `btikit char --corner tt_1p20V_125C -j 6` | 65           | 12.5 s    |
