# The regression bench

The regression bench tells which wire-loaded delays moved between two configurations, and by how much. A configuration names a card, a temperature, a supply, ngspice options and a net list. `urban-pi nets CONFIG` runs the net decks of the configuration and writes a result set. `urban-pi drift REF CAND` compares two result sets net by net and prints the drift table. `urban_pi/config.py` reads configurations, `urban_pi/results.py` runs them and stores their sets, `urban_pi/drift.py` checks sets and makes the table, and `urban_pi/driftbench.py` holds the `drift` bench that `signoff` runs.

## Configurations

A configuration is a TOML file. Every key but `options` is required, and an unknown key, a wrong type or a missing file is an error that names the file and the key.

| Key | Meaning |
|---|---|
| `name` | label of the configuration and first part of its result-set name, letters, digits and `_` |
| `flavour`, `corner` | R, L or SL, and tt, ff or ss, which choose the kit's cells, Liberty thresholds and our tables |
| `temp`, `vdd` | simulation temperature (C) and supply (V) |
| `include` | model files in the order they are included, each a path or `{ path = "...", sha256 = "..." }` |
| `options` | `.options` values such as `reltol = 1e-4` or `method = "gear"` |
| `nets` | the net list, whose CI sample is run |
| `[[edit]]` | device edits, each a kit `cell` of the flavour, a `device` of the kit's netlist such as `M2`, and its `nfin` |

Paths may hold `$PDK_ROOT` and other environment variables and are taken from the configuration's folder. The bench writes a header file of the includes, `.temp` and `.param vdd` under `build/configs/`, and every deck includes it in place of a kit card. The options follow the decks' own on the same `.options` line, so a configuration's value of an option that the decks also set wins. `benches/configs/` holds the three kit corners and candidates of them.

An include may be pinned by its SHA-256. Before any deck runs, a pinned file that no longer hashes to its pin stops the run with exit 2, and the message gives both hashes. A card edited in place under its old name is then caught even where the reference is a configuration and not a stored set.

## Device edits

An edit sets the `nfin` of one transistor of a kit cell. BSIM-CMG takes a fraction of a fin, so half of NAND2xp33's single-fin pull-up is `nfin = 0.5`.

- The edit goes into a renamed copy of the cell's own subcircuit, `NAND2xp33_ASAP7_75t_R__edit1`, with the cell's parasitic subcircuits called under their own names. Edited cells are numbered in the order of their first edit.
- The cell file of an edited cell holds the kit's cell untouched and then the copy, so no name is defined twice, and the file is named by its content.
- The decks of the configuration instantiate the copy wherever they would instantiate the cell, driver or receiver. Other configurations never see it.
- An edit of a cell that no deck of the run instantiates, or of one device twice, stops the run before any deck.
- An edit of a device that the cell lacks, or of a device that gives no `nfin`, stops the run when the edited cell's file is written. The receiver's file is written first, so such an edit of INVx2 stops the run before any deck. The drivers' files are written after the receiver's pin-capacitance deck, so such an edit of a driver stops the run after that one deck has run or been read from the cache, and before any operating-point or net deck.

## Result sets

`urban-pi nets CONFIG` plans the nets of the sample as the nets bench does, runs the receiver's pin capacitance, the operating points and the distributed net decks, and reads from the cache every deck it has run before. The pi decks are not run. For each net and arc the set holds, from ngspice, the driver delay and slew, the far-end delay and slew and the peak supply current. Beside them it holds Ceff and the driver and far-end figures of our calculator on our tables of the configuration's corner, or the calculator's reason for giving none. The tables are read from `build/tables/<corner>/`, and a run without them is an error.

A set is written to `build/results/<name>-<hash>.json`. The hash covers the sorted cache keys of all its decks, which in turn cover every file a deck reaches, the OSDI binary, the ngspice version, the measuring code and the request of each deck. It also covers the SHA-256 of the configuration file, of our tables and of the code that makes the set's figures out of the records, our calculator's included, which no cache key covers.

- A set stores what its name covers under `inputs`, each file by its name.
- A set records under `cards` every file its decks reached that is one of the kit's three model cards, with that card's corner.
- A stored set is never overwritten. A set whose name is taken by a stored set with other figures is an error, and the stored set is kept.
- A set's `corner` is one of the kit's corners, and every file named under `cards` is one of its input files.
- A rebuilt OSDI binary, another ngspice or a change in the measuring code changes the cache keys and so gives a new set name.
- Two identical configurations give the same decks and read the same cache records, so their sets are equal.

### The digest of a set

A set ends with `digest`, the SHA-256 of the whole set without the digest, written as compact JSON with sorted keys. It covers every field, so a changed figure, Ceff figure, temperature, corner, card, configuration field, input hash, cache key or name is caught alike. The layout of the file does not count, and a set written again with other spacing or key order still loads.

A stored set whose digest is missing, is not 64 lowercase hex digits or does not match its contents fails to load with exit 2. The message names the file and asks to rerun its configuration with `urban-pi nets CONFIG`. A set stored before sets carried a digest has none and must be rerun. The code that makes a set is part of its name, so the rerun set gets a new name beside the old file.

## Drift

`urban-pi drift REF CAND` takes a stored set (`.json`) or a configuration (`.toml`) on either side. Stored sets are read before any deck runs, so a run of a configuration can never touch the set it is compared with. The reference is normally a stored set kept from before a change, since a card edited in place would otherwise run on both sides and show no drift.

- The drift of a quantity is 100 (candidate - reference) / reference in %.
- `benches/thresholds.toml` gives one flag threshold a quantity, in % of the reference value. A row is flagged when the magnitude of its drift is greater than its threshold.
- The table has one row a net and quantity, with both values, the drift, the threshold and the flag, sorted by the largest magnitude of drift.
- Its header names both sets and says when both sides are one stored set read from one file, the same set, or two sets of the same name. It lists every input under `inputs` that differs between them, names each side that is a corner mismatch, and marks a side whose temperature lies outside -40 to 125 C as model extrapolation.
- The header also names each field of the two configurations that differs, with both values, such as `options.reltol 0.0001 -> 0.001` or `temp 25 -> 85`. A nested table gives dotted names, a list is compared whole, and a field on one side only is absent on the other.
- The table goes to the terminal and to CSV and Markdown files under `build/drift/`, or where `--csv` and `--markdown` say.

`urban-pi nets` marks a configuration whose temperature lies outside the same range as model extrapolation when it has written the set.

| Quantity | Threshold (%) |
|---|---|
| `driver_delay_ps`, `driver_slew_ps`, `far_delay_ps`, `far_slew_ps` | 1 |
| `peak_supply_ma` | 2 |

## Corner identity

The fingerprint of a model card is the SHA-256 of its statements, lower case with their blanks collapsed, comments and blank lines left out. A copy of a kit card names the card's corner, and a copy with one value changed names none. A set whose decks reach a kit card of another corner than the one its configuration claims is a corner mismatch, whatever its drift. A set that reaches no kit card, as one with an edited card, is not. `reports/drift.md` gives the fingerprints of the three kit cards.

## Outputs and the build folder

Every output is written under a temporary name and then renamed, so a stopped run leaves no half file. No output replaces a stored set, a cache record or a file that the command reads. Before anything is written, `drift` and `net-list` refuse with exit 2 an output path (`--csv`, `--markdown`, `--output`) that

- is a folder, or lies below a file,
- lies in `build/results/` or `build/cache/`,
- is the reference, the candidate or the threshold file of the same `drift` run,
- or is the path of the other table of the same `drift` run.

A command that writes into the build folder first makes a file there, and exits 2 naming the folder if it cannot. The cache check and `report` only read the build folder and are not held to this. `drift` with a stored set on each side writes only its two tables. It therefore prints its table even from a build folder it cannot write, names each table file it could not write and exits 2. A script takes exit 0 or 1 to mean that both table files were written, so a table file that could not be written ends the command with 2. The path of the build folder may hold a blank.

## Exit status

`drift` exits 0 when no row is flagged and neither side is a corner mismatch, and 1 otherwise. It exits 2 when the comparison cannot run, which is a missing, unreadable or changed set, a net in one set and not the other, a deck that failed and a pinned file that does not match. It also exits 2 on a refused output path and on a table file it could not write. A drift table is never made with a hole in it.

## The drift bench

The `drift` bench runs under `signoff` at each corner and prints seven figures, each with its row in `signoff/urban_pi.toml`.

- The reference takes its card, temperature, supply and cells only from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, as the nets bench does.
- The identical candidate runs the same setting again and must flag no net (`identical_flags`, row `drift_identical`).
- The reordered candidate runs a copy of the header with its lines in reverse order, its leading comments kept first. Its decks differ in text and run again, and it must flag no net (`reordered_flags`, row `drift_reordered`).
- `tests/cases/drift/` holds a reference set from our run of `reference.toml` on four nets of the sample, and three candidates derived from it by `derive.py`. Each moves the far-end delay of `NAND2xp33.A.Y.B=1.rise.thin.100` by 1.001 times its threshold up, 1.001 times down, or 0.999 times up. The reference was stored before sets carried a digest, and `derive.py` sealed it with the figures it held. The bench prints `up_flags` and `down_flags`, which must each be 1, `wrong_net_flags`, the flagged nets other than the moved one, and `short_flags`, each of which must be 0.

- The bench prints `corner_mismatches`, the sets among the reference and its two candidates that are corner mismatches, which must be 0 (row `corner_mismatches`).

The bench exits 0 whenever it has printed its figures, and 1 when a deck failed.

Two faults of `tests/faults/` are planted in copies by `signoff`, each a patch whose first lines say it is a deliberate test bug.

| Fault | Planted in | Must fail |
|---|---|---|
| `nfin_halved.patch` | the identical candidate, which runs NAND2xp33 with M2 at half its fin | `spec:drift_identical` |
| `ss_loads_tt.patch` | the reordered candidate, which at ss includes the TT card in place of the SS card | `spec:corner_mismatches` |

The thresholds stay as `benches/thresholds.toml` sets them for users. In the study below, halving M2 about doubled the rising delay of NAND2xp33's nets, far past 1 %.

## What the bench shows

`benches/drift_study.py` runs the configurations of `benches/configs/` on the CI sample and writes `reports/drift.md`, which names its run. In that run, at commit fbc263a in a new build folder, each configuration simulated its 43 decks, and the edited ones 45, since two of their nets ran again at twice the stop time.

| Candidate against its corner | Flagged nets | Largest drift of a delay or slew (%) | Largest drift of the peak supply current (%) |
|---|---|---|---|
| tt, `reltol` 1e-4 | 0 of 28 | +0.004 | -0.004 |
| tt, Gear's rule | 0 of 28 | -0.009 | -0.135 |
| tt, 85 C | 28 of 28 | +8.786 | +8.485 |
| tt, NAND2xp33's M2 at half its fin | 2 of 28 | +99.504 | -36.667 |
| ff, the same edit | 2 of 28 | +99.296 | -32.727 |
| ss, the same edit | 2 of 28 | +99.656 | -34.001 |

The tolerances and the integration rule move no delay or slew by more than 0.01 %, a hundredth of the threshold, so the bench reads a model change and not the solver. A temperature step of 60 C flags every net of the sample. Half of NAND2xp33's pull-up on A flags exactly the two nets whose output rises through it, with delays and slews about doubled at every corner, and leaves the falling nets of the same driver within the thresholds.

## Operating points of FAx1

The operating point of a net deck's starting state comes from an operating-point deck that names the measured output `out`, as the net deck does. FAx1 has two outputs, so its CON and SN nets from one input and side state each get an operating point of their own. With one shared between them, the SN net deck would take CON's level as the nodeset of its output. At `reltol` 1e-4 such a deck fell into gmin stepping and printed a singular-matrix warning, which fails a deck.
