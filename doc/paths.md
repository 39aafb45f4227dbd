# Timed paths

A timed path is a chain of four or more stages of the bench cells. Each stage drives a wire into the input pin of the next stage, and the last wire ends at an INVx2 receiver with a 1 fF load. We simulate every path whole in ngspice from a rising and a falling input, and time the same path in OpenSTA with our Liberty of the corner and one SPEF a wire, and once more with SDF from our own Ceff calculator. `urban_pi/paths.py` reads and checks the path list, `urban_pi/testbench/path.py` builds the path deck, measures it and checks its record, and `urban_pi/pathbench.py` runs the paths and OpenSTA as the `paths` bench under `signoff`.

## The path list

`benches/paths.toml` holds the receiver, its load and the input slew, as the net list does, and one `[[path]]` table a path with its name and its stages.

| Stage key | Meaning |
|---|---|
| `cell` | the cell without its flavour suffix, one of the six drivers or INVx2 |
| `input`, `output` | the pins from which and to which the path passes the cell |
| `state` | the side pins and their levels joined by `_`, or `none`, as in the net list |
| `wire`, `length_um` | the wire that the stage drives, `thin`, `thick` or `dual_rail`, in whole 25 um segments |

| Path | Stages (input to output, side state) | Wires (um) |
|---|---|---|
| `nand_aoi_oai_buf` | NAND2xp33 A (B=1), AOI22xp5 A1 (A2=1, B1=0, B2=0), OAI21xp5 A1 (A2=0, B=1), BUFx4 A | thin 50, thick 50, dual-rail 50, thin 100 |
| `xor_nand_xor_aoi` | XOR2xp5 A (B=0), NAND2xp33 B (A=1), XOR2xp5 B (A=1), AOI22xp5 B1 (A1=0, A2=1, B2=1) | thin 50, thick 25, thin 50, dual-rail 25 |
| `buf_fa_inv_oai` | BUFx4 A, FAx1 A to CON (B=1, CI=0), INVx2 A, OAI21xp5 B (A1=1, A2=0) | thin 100, thin 50, thick 50, thin 50 |

The paths use every cell of the bench, one FAx1 stage among them, and the second path passes through XOR2xp5 twice, once following its input and once inverting it. The wires are short, so that the three paths cost little to simulate.

Every path is checked before any deck runs. A path refused names itself and the stage, counted from 1.

- The reader refuses an unknown key, a cell that is not a bench cell, a state not written as the net list writes it, a wire that is not a whole number of segments, a name given twice and a path of fewer than four stages.
- The check refuses an input or output that the kit's Liberty does not give the cell, and a side state that does not sensitise the stage's input to its output under the kit's function.
- It refuses a stage whose load is over its driver's `max_capacitance` in the kit's Liberty. The load is the wire's total capacitance and the next stage's input pin, or the receiver's pin after the last stage. We take the larger of the pin's rise and fall capacitance in our Liberty of the corner.

## The path deck

`path.sp` holds every stage as an instance of its kit cell, its side pins tied by sources of their own, the segment chain of each wire from the stage output to the next input pin, and the receiver with its load at the end of the last wire. The deck includes the models only through the setting's header file and the cells cut from the setting's netlist, as the net deck does (Nets and the pi model, section Decks).

- The input is a straight ramp of 20 ps from 10 to 90 % on the first stage's input pin, so its full swing lasts 25 ps.
- An output that the path does not take, the SN output of FAx1 here, carries a copy of the stage's wire and of what that wire drives. In the middle of a path this is a copy of the next stage with its side pins at the same levels and its outputs open, and after the last stage a copy of the receiver and its load. The arc decks load every output with the point's load in the same way.
- The operating point of the starting state comes from the operating-point deck of each stage's cell, input, side state and input edge, and of the receiver, which the nets bench also runs. Its nodes are renamed to the path's nodes and feed `.nodeset` lines. A single operating-point deck of a whole path with its input high fell back to gmin stepping and printed a singular-matrix warning on a device node of OAI21xp5, which fails a deck, so we do not use one.
- The transient stops at the ramp plus, for every stage, the kit's delay and twice its slew at the stage's load and three Elmore delays of its wire. Each stage's kit lookup takes the kit slew of the stage before as its input slew. The largest time step is the smallest of these slews and the input slew over 25.
- A deck in which a stage output, a stage input, the end of the last wire or the receiver output has not settled within 1 % of the rail runs again at twice the stop time, at most twice. A deck that still misses fails the bench.

The deck measures the delay from the input's 50 % point and the slew at every stage output and input. The path delay is the delay to the end of the last wire, which is the receiver's input pin, and the edge there follows the senses of the stages.

## OpenSTA

- `urban_pi/pathbench.py` writes a Verilog module a path with the stages `s1` to `sN`, their side pins tied to `1'b0` or `1'b1` and the outputs not taken left open, and the receiver `rcv`. The wire after stage k is the net `<path>__w<k>`.
- Each wire is written as its own SPEF by `spef.write`, from the stage's output pin to the next stage's input pin or to `rcv/A`, and read back by our strict SPEF reader before OpenSTA sees it.
- `sta/paths.tcl` reads our Liberty, the netlists and the SPEF files, sets the 20 ps input transition and the 1 fF load, and reports the drivers without parasitics. It then runs `report_checks` for each path and launch edge from the path's input port through `rcv/A` to the receiver's output port. No clock is defined, so every path is unconstrained, and OpenSTA's default calculator `dmp_ceff_elmore` times it. Python writes only the names of the files, the paths and the pins.
- Every line of the report must be of a known form. An `Error` line, a missing or empty path, a path that misses a stage output or the end pin, an end edge other than ngspice's and a driver without parasitics, other than the path inputs, the receiver outputs and the outputs not taken, each fail. Every warning counts in `paths_sta_warnings`.

## SDF from our calculator

`urban_pi/sdf.py` writes SDF 3.0 with a timescale of 1 ps, one `CELL` an instance and the wires in the top cell. Every delay is absolute and the same in the three values of its triple. The paths bench writes one SDF a corner for all paths, from our own calculator on our Liberty of the corner.

- For each stage, `pathbench.calculate_path` takes the arc that the stage's side state selects in our Liberty, the pi model of its wire and the next input pin, and the first two moments of the transfer to that pin. `ceff.solve` gives Ceff, the driver delay, and the delay and slew at the pin (Effective capacitance, section Method).
- The first stage takes the path's 20 ps input slew, and each later stage the far-end slew of the stage before.
- `IOPATH` is the driver delay. `INTERCONNECT` runs from the stage's output pin to the next input pin, or to `rcv/A`, and is the far-end delay less the driver delay, since both delays start at the stage input's 50 % point.
- The rising and falling delays of each entry come from the path's two launch edges, which give each stage one output edge each.

`sta/paths.tcl` reads the SDF after the SPEF in a session of its own, with the same netlists and script. OpenSTA then takes every stage delay from the SDF, and the path delay on our SDF must equal the sum of our stage delays to within 1e-3 ps, or the bench stops. OpenSTA reads past an instance or pin that the netlist lacks with a warning alone, so any warning in that session stops the bench too, and a garbled triple makes OpenSTA exit with an error.

Each stage takes our two-Ceff calculator of `doc/ceff.md`, whose driver and far-end figures the nets bench holds to ngspice of the distributed net. The paths are short and every stage is within its driver's `max_capacitance`, so the SDF-timed paths are held to the same 10 % as the SPEF-timed ones.

## The paths bench

`urban-pi paths-bench` runs every path at the corner that `signoff` names, or at a kit corner with `--corner`, and prints for each path and launch edge the ngspice path delay, OpenSTA's path delay on SPEF and on our SDF, and their errors against ngspice. It then prints `sta_path_error_pct` and `sdf_path_error_pct`, the largest magnitude of each error over paths and edges, and `paths_sta_warnings`. Signoff holds them to at most 10 % (row `sta_path_error`), 10 % (row `sdf_path_error`) and 0 (row `paths_sta_warnings`). The results are written to `paths.json` with the arrival at every stage output from both tools and our calculator's figures of every stage.

A corner costs 28 decks, 22 operating points and 6 paths, which took about 10 s of wall time on 8 cores.

## Figures

These figures come from the `paths` bench of the clean CI run of commit 62ac797 under `signoff` at tt, ff and ss on 8 cores, with our Liberty of the same run. The ngspice and SPEF figures are the same as in the earlier CI runs of e4eb17f and c4e7eb0, and the SDF figures moved with the two-Ceff calculator. The SPEF and SDF columns give OpenSTA's error against ngspice on our Liberty with SPEF, and with our SDF.

| Path | Launch | tt ngspice (ps) | tt SPEF (%) | tt SDF (%) | ff ngspice (ps) | ff SPEF (%) | ff SDF (%) | ss ngspice (ps) | ss SPEF (%) | ss SDF (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| `nand_aoi_oai_buf` | rise | 385.02 | +4.54 | -0.42 | 258.82 | +4.39 | +0.24 | 607.89 | +4.43 | -0.91 |
| `nand_aoi_oai_buf` | fall | 429.81 | +2.46 | +1.04 | 281.46 | +2.58 | +1.51 | 699.51 | +2.78 | +1.21 |
| `xor_nand_xor_aoi` | rise | 361.57 | +2.11 | +0.75 | 237.82 | +2.21 | +1.13 | 587.01 | +1.90 | +0.50 |
| `xor_nand_xor_aoi` | fall | 338.13 | +5.06 | -1.58 | 228.49 | +5.37 | -0.93 | 535.20 | +4.23 | -1.89 |
| `buf_fa_inv_oai` | rise | 256.21 | +2.68 | +1.71 | 175.93 | +2.92 | +2.20 | 400.63 | +2.20 | +1.18 |
| `buf_fa_inv_oai` | fall | 265.65 | +3.48 | +2.43 | 177.84 | +3.47 | +2.68 | 426.18 | +3.51 | +2.39 |
| worst | | | 5.06 | 2.43 | | 5.37 | 2.68 | | 4.43 | 2.39 |

OpenSTA reads slower than ngspice on every path at every corner with SPEF, and no OpenSTA warning was printed. The stage arrivals show where the two worst cases gain their error. On `xor_nand_xor_aoi` from a falling input, 15.0 of its 17.1 ps at tt come at the NAND2xp33 after the first XOR2xp5. On `nand_aoi_oai_buf` from a rising input, 11.1 of 17.5 ps come at the OAI21xp5 after AOI22xp5. OpenSTA carries into each stage the worst slew over every arc of the stage before, the arcs of other side states that the tied pins disable included (OpenSTA beside ngspice, section OpenSTA's behaviour that matters here). A stage after XOR2xp5, AOI22xp5 or OAI21xp5 therefore sees a slower input slew in OpenSTA than in ngspice. To measure how much of the error comes from that, the bench times each path once more on a copy of our Liberty in which every cell of the path keeps, for each input the path uses, only the arc that its stage's side state selects. `urban-pi report --paths` writes `reports/paths.md` from the bench's `paths.json` of a run under `signoff`, with the three OpenSTA delays, their errors and the share of the error that the carried slews account for. A path that would pass one arc of a cell in two side states cannot be served by one copy and is refused before any deck runs.

The SDF-timed paths lie within 2.7 % of ngspice at every corner. Our calculator carries each stage's own far-end slew into the next stage, so the carried slews do not touch it. Its largest errors are on `buf_fa_inv_oai`, whose arrival on our SDF ends 4.39 ps late from a rising input and 6.45 ps late from a falling one at tt.
