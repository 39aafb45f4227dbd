# urban-pi

urban-pi tells a timing engineer which wire-loaded delays of the ASAP7 cells moved, and by how much, when the model cards, the ngspice options or the corner change. It characterises driver cells in ngspice 45 with the kit's BSIM-CMG models (loaded through `bsimcmg.osdi`), writes our own NLDM Liberty and reduces RC nets to pi models. Our two-Ceff calculator runs beside OpenSTA's on the nets bench, where ngspice of the distributed nets holds it to its bounds, and writes SDF of the timed paths.

What is built so far is the characterisation path and the first half of the wire path. The characterisation path has kit access, deck templates, the ngspice runner and its cache, the raw-file reader, measurement, table lookup, grid refinement and the Liberty writer. The eight cells of the R flavour (the six drivers, the INVx2 receiver and the CKINVDCx20 sweep source) and INVx2 and NAND2xp33 of the L and SL flavours are characterised at tt, ff and ss in every side state, and `signoff` judges them in CI. The written Liberty holds every arc of these cells except the arcs into FAx1's SN. SN waits for CON, and no Liberty form that OpenSTA reads without a warning carries the load on CON into SN, so those arcs are left out and stand on `signoff/pending` as `left_out:` rows (Characterisation method, section The other output of FAx1). `make full` builds and signs off the eight cells in all three flavours outside CI. The wire path has the segment chains of the dual-rail routing paper's Table I, the net list, the pi reduction, and the net and pi decks that the `nets` bench runs under `signoff`, with SPEF of every net, OpenSTA's delay calculators beside ours, and our two-Ceff calculator held to ngspice of the distributed nets. Timed paths are simulated whole and timed by OpenSTA with SPEF and with SDF from our calculator, and Yosys maps two small designs onto our Liberty. The regression bench runs configurations, each a choice of model cards, ngspice options, temperature, supply and device edits, into result sets and prints the drift table between two of them. Everything not built yet stands in `signoff/pending`.

## Commands

On a fresh machine with the kit and the flow in `$PDK_ROOT` and `$FLOW_HOME`, these two commands do all the set-up.

| Command | Does |
|---|---|
| `make` | installs the package into `.venv`, characterises the CI sample (`benches/ci.toml`) into `build/lib/<corner>/`, prints the pending list and runs `signoff run signoff/urban_pi.toml` |
| `make test` | installs the package into `.venv` and runs the tests |

Outside CI, `make full` characterises the whole library of `benches/full.toml` into `build/lib/<corner>/` and runs `signoff run signoff/urban_pi_full.toml`, which adds the other L and SL cells to the CI configuration.

`make WORKERS=4` hands four workers to every command that simulates (`--workers 4` of `urban-pi characterize`, `-j 4` of `signoff run`, and `URBAN_PI_WORKERS=4` to the benches that signoff starts), and without `WORKERS` each command keeps its own default.

The command line is `urban-pi` (in `.venv/bin`). Options may stand before or after the subcommand, and `urban-pi SUBCOMMAND --help` gives each option with its default.

| Subcommand | Does |
|---|---|
| `check-names` | looks up the bench cells and the sweep source in the R, L and SL netlists and prints each missing name |
| `characterize --sample benches/ci.toml` | checks every name, key and grid, runs the arc and pin-capacitance decks and writes the Liberty `build/lib/<corner>/urban_pi_<flavour>_<corner>.lib` and every table, FAx1's SN arcs included, to `build/tables/<corner>/`; `--kit-index` takes the kit's index for a cell that has no grid |
| `refine --cells INVx2,NAND2xp33` | probes the midpoint of every grid interval and writes the refined index to `benches/grids/` |
| `net-list` | writes `benches/nets.toml`, the net list and its CI sample, from the characterised R libraries |
| `nets-bench` | the `nets` bench under `signoff`: each net of the CI sample as a distributed net and as its pi model, printing `pi_delay_worst_pct`, then OpenSTA's calculators and ours on the same nets, printing `sta_warnings` and the calculators' errors, then each net's driver into one capacitor of its Ceff1, printing `ceff_delay_worst_pct`, `far_delay_worst_pct`, `far_slew_worst_pct`, `far_slew_shielded_worst_pct`, `kit_ceff_median_pct` and `ceff_missing`; `--corner tt` runs it on the kit's corner outside `signoff` |
| `paths-bench` | the `paths` bench under `signoff`: each timed path of `benches/paths.toml` whole in ngspice from both launch edges and in OpenSTA on our Liberty and one SPEF a wire, then again with SDF from our Ceff calculator, printing `sta_path_error_pct`, `sdf_path_error_pct` and `paths_sta_warnings`; `--corner tt` runs it on the kit's corner outside `signoff` |
| `synth-bench` | the `synth` bench under `signoff`: Yosys maps each design under `synth/` onto our Liberty of every corner and OpenSTA reads the mapped netlists, printing the cells of each design, `unmapped_cells` and `synth_sta_warnings`; `--corner tt` maps onto `build/lib/tt/` alone |
| `ceff CONFIG` | our Ceff calculator on each net of a configuration's sample, on our tables of its corner: the pi values, Ceff1, Ceff2, both iteration counts, the driver and far-end delay and slew and the Elmore delay; exit 1 when a net gets no figure |
| `nets CONFIG` | runs the net decks of a configuration (`benches/configs/*.toml`) and writes its result set under `build/results/` |
| `drift REF CAND` | the drift table of a candidate against a reference, each a stored result set or a configuration; exit 1 when a row is flagged, 2 when the comparison cannot run |
| `drift-bench` | the `drift` bench under `signoff`: an identical and a reordered candidate against the reference from signoff's files, and the committed sets of `tests/cases/drift/`, printing `identical_flags`, `reordered_flags`, `up_flags`, `down_flags`, `wrong_net_flags`, `short_flags` and `corner_mismatches`; `--corner tt` runs it on the kit's corner outside `signoff` |
| `spef` | writes one SPEF file a net of the net list under `build/spef/`, or of the CI sample with `--sample` |
| `pending` | prints `signoff/pending` and fails when an accuracy figure stands on it |
| `cache --check`, `cache --drop KEY`, `cache --drop-failures` | lists the cache records that do not read and the failed decks, removes records, or removes every failed deck's record |
| `report` | writes `reports/characterization.md` from the last characterisation and sign-off run; with `--nets`, `reports/nets.md` and its histogram from the `nets` bench of that run; with `--dcalc`, `reports/dcalc.md` and its histogram from the OpenSTA figures of that run; with `--paths`, `reports/paths.md` from the `paths` bench of that run; with `--ceff`, `reports/ceff.md` and its histogram from the `nets` bench of that run; with `--groups FILE`, the arc-group figures of FAx1 as JSON |

## Build folder and cache

Everything a run makes goes under `build/` in the project folder, the one that holds `benches/grids`. `make clean` (or `rm -rf build`) clears it, and the next run simulates every deck again.

| Folder | Holds |
|---|---|
| `build/cache/` | one JSON record a deck, named by its key, with the measured values and the SHA-256 of its payload |
| `build/inputs/` | the copy of every card, cell netlist and OSDI binary that a deck includes, named by its hash |
| `build/run/` | one run folder a worker |
| `build/lib/` | the Liberty of each corner and `characterization.json` |
| `build/tables/` | every table of each corner in a Liberty file, FAx1's SN arcs included, which the `nets` bench, `net-list`, `ceff` and the result sets read, since their nets load both outputs of FAx1 alike |

A record that does not read, or whose key or payload hash disagrees with its file name, stops the run with exit 2 and names the file. `urban-pi cache --check` lists every such record and every failed deck's record, and `urban-pi cache --drop KEY` removes one, so that its deck runs again. A failure whose cause is the machine (no space left, a file ngspice could not open, a model that did not load, an option that ngspice did not take) is never cached, and names its cause. A failed run writes no Liberty and no summary, so the outputs of the last good run stay in `build/lib/`.

## Exit codes

Every command follows one rule. A run that finished with nothing to flag exits 0. A configuration, kit or input error exits 2, and anything unexpected exits 3, which `--debug` shows with its traceback. Exit 1 means that the run finished and reports what it was asked to find.

| Command | Exit 1 reports |
|---|---|
| `characterize`, `refine`, `nets-bench` | decks that failed or an ngspice that was killed |
| `ceff` | a net without a figure |
| `check-names` | a missing name |
| `drift` | a flagged row |
| `cache --check` | a record that does not read |
| `pending` | an accuracy row on the pending list |

Ctrl-C ends a run with 130 and SIGTERM with 143, and both stop every worker and its ngspice first. A bench command run by `signoff` exits 0 whenever it has printed its figures.

## Sign-off

The project needs the `signoff` command of this machine. It simulates our Liberty again in ngspice and judges it, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state while parts of the specification are not built.

The locked specification `signoff/urban_pi.limits.toml` holds the limit of each bench figure named above, and is a copy that `signoff run` compares with the shared lock. We never edit it.

## Figures

The cost and accuracy figures are in `reports/characterization.md`, which names the run that made them, and `reports/cost.md` gives the runs that set the time step and the operating-point stage and the cost of a FAx1 net deck. The characterisation report compares FAx1's arc groups with the run in which the other output was open (`reports/other_output_open.json`, from `urban-pi report --groups`) and takes the bench budget from `reports/net_cost.json`, which `benches/net_cost.py` writes. The budget is 0.1 CPU-s a table point. The pi playback errors of the `nets` bench are in `reports/nets.md`, which names its run too.

`reports/library.md`, from `urban-pi report --library`, gives the `make full` run of the whole library by flavour and corner, and `reports/nets_full.md`, from `benches/nets_full_report.py`, gives every net of the net list in each flavour and corner with the speed of our calculator against OpenSTA's. Each names its run.

`reports/dcalc.md` puts OpenSTA's four delay calculators and ours beside ngspice on the nets of the sample, and names its run.

`reports/ceff.md` gives the Ceff figures of the `nets` bench, the iteration counts and the split of the driver-delay error, and names its run. `reports/ceff_study.md`, from `benches/ceff_study.py`, compares the nearest source, the slope source with one Ceff and our two-Ceff method on the distributed nets of a clean CI run, and names that run.

`libs/urban_pi_R_tt.lib` is the R library at tt as CI builds it, a generated file kept as a sample, and `tests/cases/tables/urban_pi_R_tt.lib` holds the tables of the same run for the tests of the benches. `signoff` holds each equal to the rebuilt one.

## Notes

- `doc/method.md` describes how a table point is simulated and measured.
- `doc/nets.md` describes the wires, the net list, the pi reduction and the `nets` bench.
- `doc/ceff.md` describes the effective-capacitance calculator, its bench rows and the class bound of shielded nets.
- `doc/sta.md` describes the SPEF and netlists of the nets, how OpenSTA is run on them and what of its behaviour matters.
- `doc/paths.md` describes the timed paths, their decks, their SDF and how OpenSTA times them.
- `doc/drift.md` describes configurations, result sets, the drift table and the `drift` bench.
- `doc/synth.md` describes the designs that Yosys maps with our Liberty and what the `synth` bench counts.
- `doc/design_review.rst` lists the findings of the design reviews and the test or run that covers each.
