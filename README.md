# btikit

btikit turns the frequency logs of bias-temperature-instability (BTI) ring
oscillators into ageing derates and aged Liberty corners for IHP SG13G2
flip-flops and latches. It is a Rust command-line kit that drives ngspice on the
kit's schematic cell netlists, which carry no layout parasitics, and every
number it writes comes from its own ngspice runs. Its libraries, derates and
ring table therefore stand for the cells before layout, and no table has been
compared with extracted, laid-out cells. The reference study is "Measurement of
Bias Temperature Instability Dependence on Stress-voltage Using Ring Oscillators
in a 65 nm Bulk Process".

## 1 Status

Built so far: cell netlists with gate-series threshold-shift sources, the
threshold reference Vth0 of both device types, Liberty at the fresh corners
typ_1p20V_25C and tt_1p20V_125C for the flip-flops sg13g2_dfrbp_1,
sg13g2_dfrbp_2 and sg13g2_sdfbbp_1, the latches sg13g2_dlhq_1 and
sg13g2_dllrq_1 (delay, slew and capacitance) and the gates sg13g2_inv_1,
sg13g2_nand2_1 and sg13g2_nor2_1 (`doc/cells.rst`), the bisection of the
setup, hold, recovery, removal, non-sequential and pulse-width constraints of
the flip-flops and latches with their pass rules, the recovery, removal and
pulse-width tables of the five sequential cells and the non-sequential tables
of sg13g2_sdfbbp_1 at both fresh corners (`doc/constraints.rst`; no setup or
hold table is written, because every cell's setup and hold move with the time
since its last clock or gate edge by more than the history check allows), and
the three ring oscillators (inv11, nand11, nor11) with the
table of the degradation ratio Δf = (f(0) − f)/f(0) against the NMOS and PMOS
shift at 1.2 V and 125 °C, its interpolation and its inversion
(`doc/ring.rst`), and the inversion of ring logs to a threshold shift over
time with the fits of the study's power and trap–detrap laws, the exponent's
95 % interval, the law ranking, and the six synthetic logs of the study's
figures in `tests/cases/logs/` (`doc/fits.rst`), the ten-year shifts of
`btikit age`, the aged corner tt_1p20V_125C_bti10y of all eight cells with the
same tables as the fresh corners, and its derates: the report of `btikit
derate` and the OpenSTA Tcl (`doc/aged_library.rst`), the timed paths of a
mapped design against ngspice at every corner (`btikit paths`,
`doc/paths.rst`), and `btikit flow`, which runs every stage. Everything else
of the statement of work stands on `signoff/pending` with its reason.

## 2 Requirements

The tools below must be on the machine. CI checks each one and stops with its
name when it is missing.

| Tool      | Use                                                            |
|-----------|----------------------------------------------------------------|
| ngspice   | every simulation, with the kit's OSDI models                   |
| IHP SG13G2 PDK | under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`)         |
| OpenSTA (`sta`) | reads the written Liberty inside sign-off                |
| Yosys     | maps a small design with every written library                 |
| `signoff` | the project's sign-off command                                 |
| Rust      | cargo and rustc, with `RUSTUP_HOME=/root/.rustup` in CI        |

Every ngspice run sets `PDK=ihp-sg13g2` and copies the kit's `.spiceinit` into
its own run folder, whatever the machine's default PDK is.

## 3 Commands

Every stage, from the threshold references to the derates and the timed paths, runs on the committed example logs with

    make flow

which builds btikit and calls `btikit flow`. It writes the threshold references, the ring table, the fit reports of every log in `tests/cases/logs/`, the shift file, the cell netlists, the three corners `liberty/<corner>.lib` (typ_1p20V_25C, tt_1p20V_125C, then the aged tt_1p20V_125C_bti10y, whose constraint search starts from the fresh values), the derate report and Tcl, and `reports/paths.md`, each in its committed place, so that `git status` shows what a run changed. `btikit flow --stages char derate` runs some stages only, always in the flow's order. The tests, the CI sample library, its Yosys mapping, the timed paths and sign-off run with

    make check

which is what `.ci/run` calls. `make check` writes the sample again into `build/sample/`, maps `tests/cases/yosys/parity_mux.v` with Yosys onto each committed library and each library just written (`make map`), times the paths of `tests/cases/paths/reg_paths.v` with the sample just written and with every committed library (`make paths`, which fails past 10 %), and then runs sign-off, whose rebuilt check compares the written sample with the committed one.

`make libraries` runs the netlist and char stages and writes the CI sample `liberty/sample/<corner>.lib`. The sample holds sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1 whole, and the clock-to-Q arcs and the recovery and removal tables of RESET_B of sg13g2_dfrbp_1, whose constraint tables are written on the sample index (the first, every fourth and the last transition of each axis, `--sample-index`); at the aged corner it holds the three gates and the clock-to-Q arcs of sg13g2_dfrbp_1, because Yosys's ABC step maps onto no library of fewer than three gate kinds. `CONSTRAINED` in `src/flow.rs` names the cells whose constraint tables the libraries hold, and `LEFT_OUT` the kinds of theirs left out because their model misses. The libraries are written from the committed indices (`models/index.toml` for the gates, `models/index_sequential.toml` for the flip-flops and latches, `models/index_constraint.toml` for the constraint tables, with an axis of its own for the pulse widths), which are refined by `btikit grid`, `btikit grid --constraints` and `btikit grid --constraints --pulse`.

btikit reads its models, decks and cell descriptions from its repository: the one given by `--root`, else the btikit repository that holds the working folder, else the one it was built in. Paths on the command line are taken from the working folder, so `btikit fit ~/logs/ring.csv --out fits` works from any folder, and a path inside the repository is named in the reports as from its root. The subcommands of `target/release/btikit` are given in the following table, and `--help` lists their options.

| Command                          | Writes                                                        |
|----------------------------------|---------------------------------------------------------------|
| `btikit flow`                    | every file of the stages below, in their order (`make flow`); `--stages` runs some of them |
| `btikit netlist --corner NAME`   | `build/<corner>/<cell>.sp`, shifted where the corner has a shift file |
| `btikit audit --corner NAME`     | nothing; checks every shift source of those netlists           |
| `btikit vth`                     | `models/vth_<corner>.toml`, `reports/vth.md`                   |
| `btikit grid`                    | `models/index.toml`, `models/index_sequential.toml`, `reports/grid.md`, refined at both fresh corners; `--from-committed` starts from the committed indices, `--corner NAME` takes one corner, and `--check` simulates every midpoint of the written indices and changes nothing |
| `btikit grid --constraints`      | the two axes of `models/index_constraint.toml` (setup, hold, recovery, removal and non-sequential tables), section 5 of `reports/grid.md`; `--cells` names the cells whose tables refine it |
| `btikit grid --constraints --pulse` | the pulse-width axis of `models/index_constraint.toml`, refined over both fresh corners from the committed axis, and its part of section 5 of `reports/grid.md` |
| `btikit char --corner NAME`      | `liberty/<corner>.lib`; `--cells CELL:PIN` keeps the arcs from PIN only, `CELL:TYPE.PIN.EDGE` one constrained edge (`sg13g2_dfrbp_1:CLK:setup_rising.D.rise`), and `--constraints [CELL ...]` adds every constraint of the whole cells named, or of every whole cell when none is named; `--leave-out CELL:TIMING_TYPE` leaves one kind out, `--sample-index` puts the constraint tables on the sample index, and `--reuse LIB` takes the constraint tables of an earlier library of the corner whose index equals the run's (two-axis tables on the constraint index, pulse widths on the pulse axis) and searches only the rest; the generator line names who wrote each kind taken; it prints the transients a point and the pulse-width restarts of each cell's constraints |
| `btikit ring`                    | `models/ring_tt_1p20V_125C.csv`, the ring table (`make ring`)  |
| `btikit ring --resolution`       | nothing; prints the resolution of both axes of each ring       |
| `btikit ring --playback`         | nothing; plays the committed table back against direct runs and fails past 5 % |
| `btikit synth`                   | `tests/cases/logs/<case>.csv`, the six synthetic logs from direct ngspice runs (`--generator table` takes Δf from the ring table) |
| `btikit age`                     | `models/shift_tt_1p20V_125C_bti10y.toml`: the best-ranked fitted laws of the M1X NBTI and PBTI logs at 1.2 V evaluated at ten years, without drift removal |
| `btikit derate --corner NAME`    | `reports/derate_<corner>.md` and `sta/derate_<corner>.tcl`: delay and slew ratios of the aged corner against its fresh one, its constraints searched again at both corners, and the OpenSTA derates (`make derate`) |
| `btikit fit LOG [--reference NOSTR_LOG]` | `reports/fit/<log>.md`, `.csv` and `.svg`: the shift over time, the four laws, the interval of n and the best law (`make fits`) |
| `btikit paths [LIB...]`          | `reports/paths.md`: the register-to-register paths of `tests/cases/paths/reg_paths.v` mapped with each library (every corner's by default), OpenSTA's arrival against ngspice's; fails past 10 % (`--design`, `--top`, `--out`) |
| `btikit map --design V --top M LIB...` | nothing under liberty/; maps the design onto each library in `build/map/` and fails if any library is missing, cannot map or leaves a cell unmapped |

The figures of the last runs are in `reports/` (threshold reference, index refinement, ring measurement, sign-off figures and run cost), each naming the command that made it. `make check` also runs the ring tests, which measure the resolution of nor11 and inv11 and play the committed ring table back in ngspice, and the fit tests, which run a 2 mV NBTI shift on nor11 and play each committed case's fitted law back at four records that the fit did not see.

## 4 Sign-off

Sign-off is the machine's `signoff` command, configured in `signoff/bti.toml`,
which includes the locked `signoff/bti.limits.toml`. It reads the Liberty in
OpenSTA and Yosys, simulates the arcs again in ngspice and compares the tables
with the kit's own. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means every failing item stands on
`signoff/pending`, and `SIGNOFF FAIL` fails CI.

## 5 Ageing derates in OpenSTA

`sta/derate_tt_1p20V_125C_bti10y.tcl`, written by `btikit derate`, applies the
ten-year ageing of the aged corner to a design timed with fresh libraries. It
sets a late and an early `set_timing_derate -cell_delay` for each library cell
that btikit characterises: sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1,
sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1 and
sg13g2_dllrq_1. A design's other cells get no ageing, and the Tcl prints how
many of the design's instances it derated. It sets no check derate, so
constraint ageing is carried only by the aged Liberty.

Source it after `link_design`, because linking drops earlier derates without a
message. OpenSTA applies a library-cell derate in every corner of a session,
so the Tcl is used only in sessions whose corners are all fresh, and never
beside the aged Liberty `liberty/tt_1p20V_125C_bti10y.lib` or in a session
with an aged corner. Each line skips a cell that no loaded library holds, so
the Tcl can be sourced beside the kit's own libraries.

    read_liberty liberty/tt_1p20V_125C.lib
    read_verilog design.v
    link_design top
    source sta/derate_tt_1p20V_125C_bti10y.tcl
