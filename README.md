# gist-floor

gist-floor characterises the IHP SG13G2 combinational standard cells at low supply. It is written in Tcl 8.6, runs ngspice on the kit's own cell netlists and models, and writes Liberty that OpenSTA and Yosys read. Every number it reports comes from its own ngspice runs, and no table is copied from a shipped library.

## 1 Design

The tool answers two questions for the library user.

1. How low can the supply go? The minimum operating voltage V_DDmin of a gate chain, or of a combinational block given its gate counts, is predicted with the closed-form model of Fuketa et al., "A Closed-form Expression for Estimating Minimum Operating Voltage (V_DDmin) of CMOS Logic Gates" (DAC 2011). The model's parameters are fitted to DC sweeps of each cell's own transistors, and the prediction is checked against Monte Carlo runs of gate chains with the kit's mismatch.
2. What do the cells look like there? At a near-threshold supply above the predicted V_DDmin, every arc gets NLDM delay and transition tables and a sigma of ln(delay). They are written as a near-threshold Liberty library that OpenSTA and Yosys read.

All runs use the kit's typical process at 25 C. The flow covers the cells sg13g2_inv_1, sg13g2_nor2_1, sg13g2_nand3_1, sg13g2_a21oi_1, sg13g2_xnor2_1 and sg13g2_buf_8. The unit of extraction, timing and variation is the arc state, which is one input switching with the side inputs held.

## 2 This release

This release contains the foundation of the flow, listed in the table below.

| Part | Contents |
|---|---|
| SPICE layer | deck template writer, worker pool, `.measure` parser, result cache keyed on the checksums of every file ngspice opens |
| Kit reader | cell netlists, corner libraries, mismatch statistics, Liberty header and cell areas from the PDK |
| Function recognition | truth table, Liberty function string and arc states from a DC run of each cell's netlist |
| Anchor library | NLDM tables of sg13g2_inv_1 at 1.20 V and 25 C |
| Liberty writer | one cell group per file, merged into one library per supply |
| Design check | Yosys and OpenSTA read the written Liberty and use it on the design in `designs/` |
| CI | `.ci/run`, with the wall time and deck count of every stage |

The near-threshold stages (extraction, V_DDmin predictor, reference Monte Carlo, near-threshold tables and delay spread) are not built yet. Each of them stands on the pending list in `signoff/pending`, with its reason.

## 3 Results of this release

The figures below come from runs of `bash .ci/run` on clean clones, which ran `make test`, `make` and `signoff run signoff/nominal.toml`, once with the machine's 8 cores and once held to 2 cores by `taskset -c 0,1`. The generated report `doc/results.md` holds the tables of the anchor stage, and `doc/liberty/gist_floor_tt_1p20V_25C.lib` is the committed Liberty sample, which signoff's rebuilt check holds to the built one.

| Figure | Value | Made by |
|---|---|---|
| sign-off verdict of the anchor library | SIGNOFF PASS (logic, liberty, arcs, reference, rebuilt) | `signoff run signoff/nominal.toml` |
| kit median error (`kit_median_error_tt_plain_pct`) | 6.83 % (the specification's bound is 25 %) | the same run |
| sg13g2_inv_1 grid after refinement | 13 slews x 15 loads | `gist-floor anchor` |
| worst between-points error over 2120 points | +2.89 % (rise_transition, 35.25 ps, 4.39 fF) | `gist-floor anchor` |
| pin capacitance of A, rise and fall | 3.749 fF and 3.749 fF | `gist-floor anchor` |
| inverter chain mapped by Yosys and timed by OpenSTA | 40 cells, 0.1939 ns arrival, no warning | `gist-floor design` |
| wall time of tests, flow and sign-off on 8 cores | 28 s, 101 s and 2 s | `.ci/run` |
| the same on 2 cores | 28 s, 284 s and 3 s | `taskset -c 0,1 bash .ci/run` |

## 4 Operation

The two commands below do all set-up on a fresh machine. `make` runs the main job on the embedded default configuration (`config/default.tcl`), and `make test` runs the tcltest suite, which must pass.

```sh
make
make test
```

CI runs the main job, the tests and sign-off in one command.

```sh
bash .ci/run
```

Sign-off is made by the project's `signoff` command, for example `signoff run signoff/nominal.toml`. The last line of its output is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`.

The ngspice runner sets `PDK=ihp-sg13g2` for every run, so the `PDK` variable of the shell is not used. Built files go under `build/`, and deleting `build/cache/` changes no result.

## 5 Requirements

The tools in the table below must be on the path.

| Tool | Version or note |
|---|---|
| tclsh | 8.6, with tcltest and the sha256 package of tcllib |
| ngspice | 45, with the IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`) |
| yosys | synthesis and mapping of the design check |
| sta | OpenSTA, timing of the design check |
| make | GNU make |
| coreutils | GNU coreutils |
| signoff | the project's sign-off command |

## 6 Layout

The repository is laid out as shown below. The folders under `lib/` follow the stages of the flow.

| Path | Contents |
|---|---|
| `bin/` | command-line entry, one subcommand per stage |
| `lib/core` | error reporting, configuration loading, data files between stages |
| `lib/spice` | deck writer, runner, measure parser, result cache |
| `lib/kit` | PDK paths, corner libraries, cell netlist reader, mismatch statistics |
| `lib/extract` | function recognition |
| `lib/timing` | waveform measures and anchor tables |
| `lib/liberty` | Liberty writer and merge |
| `lib/design` | Yosys and OpenSTA design check |
| `decks/` | SPICE deck templates |
| `config/` | cell list, grids, supplies, seeds and chain lengths |
| `designs/` | Verilog designs for the mapping check |
| `sta/` | Yosys script and OpenSTA Tcl |
| `signoff/` | sign-off configurations and the pending list |
| `tests/` | tcltest files, with `cases/` (inputs written here), `fixtures/` (files taken from elsewhere) and `faults/` (planted-fault patches) |
| `doc/` | datasheet-style documents, including the design review findings and their coverage |
| `build/` | built files, not committed |
