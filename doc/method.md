# Characterisation method

We characterise each cell from the kit's own `.sp` netlist with its layout parasitics, the same netlist that `signoff` simulates. A cell is cut out of the flavour's netlist together with its `PM_<cell>%<net>` parasitic subcircuits. Device lines `M..` become `N..` and lose `W=`, because the OSDI BSIM-CMG takes instance names starting with `N` and has no width parameter. This rewrite happens in `urban_pi/kit.py` and nowhere else.

## One series

A series is one input pin of one output, in one side state, with one input edge. The side states come from the Liberty function of the output: every assignment of the other inputs under which the output follows the pin. The sense is positive unate when the output rises with the input. `urban_pi/cell.py` finds each cell's arcs, series and side states and the kit-table estimates of its points.

Each series is one ngspice session (`urban_pi/decks/arc.sp`, built and measured by `urban_pi/testbench/arc.py`). The cell sits between a straight input ramp on `in` and a capacitor `cload` on `out`, with the side pins tied to their rail. Every other output carries a capacitor `cload_<pin>` of the same value, so both outputs of FAx1 hold the point's load while either is timed. Every table point is one transient in that session.

- The loads and the ramp change by `alter` between transients. This needs no re-parse, so the model card is read once a series.
- The ramp's full swing lasts slew divided by the share of the swing between the slew thresholds, so its 10 to 90 % time is the index slew. It starts at 5 ps.
- The stop time is the ramp plus the kit's table delay and twice its slew at the point, looked up with linear extrapolation outside the kit's index.
- The largest time step is the kit's slew at the point over 25. The ramp is written with four equal pieces, so that ngspice takes at least four steps on it whatever the largest step. A longer step on the ramp stalled ngspice with "timestep too small" on NAND2xp33.
- A point whose output has not settled within 1 % of the rail at its stop time runs again at twice the stop time, and once more at four times.
- A point whose transient stalls with "timestep too small" runs again with Gear's rule at twice the steps a slew, then at 16 times, and last with backward Euler at 16 times. The stall is told from a plot that ends before its stop time. We ran every FAx1 grid point at the three corners under the trapezoidal rule alone, on the decks of commit 87a5966, with a probe script that was not kept. Five points stalled, all of SN from B rising with A and CI high, three at tt and two at ff. At tt, 40 ps and 11.52 fF, Gear's rule at 50 steps a slew passes, and `tests/test_characterize.py` keeps that point as a case.
- A point that still misses after its retries fails its series. The run then writes no Liberty, and the earlier outputs stay as they were.

### Operating point

Before a series runs, a separate deck (`urban_pi/decks/op.sp`, built by `urban_pi/testbench/operating_point.py`) solves the operating point of its starting state once, and the arc deck carries every node voltage of it as a `.nodeset`. Without this, each transient solved its own operating point from a poor guess. On FAx1 the direct solve failed on every point, and gmin or source stepping took 16.9 CPU-s a point on average over the first series at tt (`benches/cost_probe.py` at commit 671b8f9, before this stage).

The decks set these ngspice options, which `urban_pi/testbench/common.py` writes.

| Option | Value | Why |
|---|---|---|
| `itl1`, `itl4` | 500, 100 | convergence is limited by iteration counts, never by time |
| `rshunt` | 1e13 ohm | lets Newton converge from the nodesets, which it did not do on FAx1 without the shunt; it draws 0.07 pA at 0.7 V |
| `abstol` | 1e-10 A | the node currents of FAx1 never settled to ngspice's default of 1 pA |
| `klu` | | KLU ran FAx1 faster than Sparse |

The reasons for `rshunt`, `abstol` and `klu` come from single probe runs on FAx1 decks while the stage was built. Those probes were not kept, and their figures are not quoted here.

### Time step

We set the step from `benches/step_study.py`, which runs the first series of INVx2 and of FAx1 at tt on the kit's index with each integration rule and number of steps a slew, against the trapezoidal rule at 80 steps. The figures quoted here are from its run named in `reports/cost.md`.

### The other output of FAx1

Both outputs of FAx1 carry the point's load while either is timed, as the kit's tables and signoff's decks have them. In the mirror adder SN waits for CON, so where CON switches with SN, the load on CON slows SN a great deal. `benches/other_output_study.py` times one point with the other output at each load of a list, and 0 leaves it open. The figures below are from its run on commit d43b633.

| Point at ff | Other output open | Other output at the point's load |
|---|---|---|
| CON from A rising, B high, CI low, 80 ps, 1.44 fF: slew | 35.06 ps | 33.21 ps |
| SN from CI falling, A high, B low, 10 ps, 46.08 fF: delay | 210.16 ps | 603.86 ps |

With the other output open, the SN arcs in which CON switches lay 15.3 to 16.5 % below the kit's tables at the median. The open SN output also explains the worst on-grid CON slew error of that run, 5.3 % at the first point above, where signoff's ngspice with SN loaded gives 33.28 ps. `reports/characterization.md` gives the median of each arc group and the worst on-grid slew error for the run with the other output open and for the latest run.

Our SN tables therefore hold only where CON carries about SN's load. `test_sn_table_holds_whatever_con_drives` in `tests/test_characterize.py` runs SN from each input at tt, 20 ps and 2.88 fF, in a side state where CON switches too, with CON open, at SN's load and at 28.8 fF. It takes our table's entry from the characterisation's own deck of the point. With CON at SN's load, ngspice gives that entry. The figures below are from its run on commit 1da1ef8.

| Arc | Our table | CON open | Error | 28.8 fF on CON | Error |
|---|---|---|---|---|---|
| A rising, B high, CI low | 76.77 ps | 47.42 ps | +61.9 % | 286.17 ps | -73.2 % |
| B rising, A high, CI low | 79.09 ps | 49.46 ps | +59.9 % | 288.94 ps | -72.6 % |
| CI rising, A high, B low | 80.17 ps | 48.83 ps | +64.2 % | 295.30 ps | -72.9 % |

We therefore leave every arc into SN out of the written Liberty, in every flavour and corner, since no Liberty form that OpenSTA 3.1 reads without a warning carries CON's load into SN. `tests/test_related_output.py` shows the two usual forms on a made-up cell.

- A `related_output_pin` table with a `related_out_total_output_net_capacitance` axis reads without a warning, but OpenSTA looks it up at a related-output load of zero whatever CON drives.
- A timing group from CON to SN, the kit's form, is followed through CON's own delay and slew, and OpenSTA prints Warning 1212 on it at every read.

SN keeps its pin, function and `max_capacitance`, and CON keeps all its arcs. The SN arcs stay in `build/tables/` for the benches whose nets load both outputs of FAx1 alike, and they stand on `signoff/pending` as `left_out:` rows with the errors above. `LEFT_OUT` in `urban_pi/characterize.py` names the outputs that the written Liberty leaves out.

## Measurement

`urban_pi/measure.py` finds crossings by linear interpolation between time points. The delay runs from the input's 50 % crossing to the output's last 50 % crossing in its direction. That crossing may come before the input's, so a delay may be negative. NAND2xp33 of L at ff falls through 50 % before a 320 ps input edge is half way when its load is light, and the kit's table of that arc holds -7.53 ps there. The slew is the time between the lower and upper slew thresholds divided by `slew_derate_from_library`. The thresholds come from the header of the kit's NLDM Liberty of the corner, and all of the kit's files of that flavour and corner must agree on them.

Pin capacitance is the charge that an ideal source delivers into the pin over a 20 ps rise and then a fall, divided by the supply (`urban_pi/decks/pincap.sp`, built and measured by `urban_pi/testbench/pincap.py`). The other inputs sit in the first side state that lets the output switch, and the outputs are unloaded. The same deck with an ideal 0.5 fF capacitor in place of the cell measures 0.5 fF within 0.5 % in both edges (`tests/test_characterize.py`).

## Liberty

Characterisation writes each flavour and corner twice. The Liberty under `build/lib/<corner>/` is the one that users, signoff, the timed paths and the mapped designs read. The file under `build/tables/<corner>/` holds every table in the same form, with the arcs that the Liberty leaves out (section The other output of FAx1).

Each side state becomes a `when` arc. A default arc per input, output and sense holds, at every point, the delay of the slowest side state and that state's slew, so the default arc is never optimistic. A cell with no side pins has only the default arc. `capacitance` is the mean of the rise and fall values.

The header carries the corner's voltage and temperature, the kit's thresholds, and units of 1 ps, 1 fF, 1 V and 1 mA. `max_capacitance` is the largest load of the cell's index.

## Grids

Characterisation runs exactly the index in `benches/grids/<flavour>/<cell>.json`, which `urban-pi refine` (`urban_pi/refine.py`) writes. Refinement starts from the kit's index for a cell that has no grid yet. It simulates the midpoint of every grid cell at every corner and, where bilinear interpolation misses by more than both 2.5 % and 1 ps, inserts that slew and that load into the index. It repeats at most three times, and an axis stops at 12 values. A grid that still misses records its worst probe.

Every grid of a run is checked before the first deck. An index must hold two to twelve numbers that increase strictly, slews above 0 and loads not below 0, and the grid must index every arc of the cell and no other. A grid that fails a check, a grid still marked with a miss, and a cell with no grid stop the run with exit 2 and name the file and the axis. The kit's index is taken in place of a missing grid only when `--kit-index` is given, and `characterization.json` then says so.

## Flavours and the whole library

The L and SL flavours run through the same commands as R. Each flavour takes its cells from the kit's netlist of that flavour (`asap7sc7p5t_28_L.sp`, `asap7sc7p5t_28_SL.sp`), its thresholds and the tables of the kit median from the kit's Liberty of that flavour and corner, and its grids from `benches/grids/<flavour>/`. The kit's headers give the same thresholds in all three flavours at every corner, and the tests hold the reading to the flavour's own file. Every grid of L and SL was refined from the kit's index by `urban-pi refine`, as for R.

CI characterises the R sample and INVx2 and NAND2xp33 of L and SL (`benches/ci.toml`). `make full` characterises the eight cells in all three flavours (`benches/full.toml`) and runs `signoff run signoff/urban_pi_full.toml`, which adds the twelve other L and SL cells to the CI configuration. `reports/library.md` gives the figures of that run, and we run it before a release.

## Runner and cache

Each deck runs in its own ngspice process with one thread, in a run folder of its worker under `build/run/`, and `SPICE_USERINIT_DIR` points at that folder so that a user's `.spiceinit` cannot change a result. Before a deck runs, every `.model`, `.subckt` and top-level `.param` name over all its includes is collected, and a name defined twice stops the run with both files named.

Every file a deck reaches through `.include` and `.lib FILE SECTION` is read once and copied into `build/inputs/` under its content hash, and the OSDI library under the SHA-256 of its bytes. The text that is hashed is the text that is stored, with its include lines naming the stored copies, and a `.lib` section is stored as a file of its own. ngspice runs the deck as stored and `.spiceinit` loads the stored OSDI copy, so a card edited during a run changes no deck that is already keyed. Before each deck the worker hashes every stored file it includes and the OSDI copy again, and a missing or changed copy stops the run. A stored file names the copies it includes by absolute path, so in a copy of the build folder, as signoff makes for each fault, a stored file whose bytes differ from those to store is written again.

The cache key is the SHA-256 of these parts.

| Part | Why |
|---|---|
| the deck text, each include line replaced by the hash of what it reaches, recursively | a card edited in place, even behind a nested include, misses; the same deck from another folder hits |
| the OSDI binary | a rebuilt model misses |
| the ngspice version line | a new simulator misses |
| the source of `measure.py`, `rawfile.py` and the record-check helpers of `urban_pi/cache.py`, and of the job's own measuring function and record check | corrected measurement code measures again, and a change to one template's measurement leaves the records of the other templates in the cache |
| the measurement request, thresholds included | changed thresholds measure again |

A record holds the deck's name, its key, the CPU time, whether the deck succeeded, the measured values or the failure message, and `payload_sha256`, the SHA-256 of all the other fields. It is written to a temporary name and renamed. A record is used only when it parses, holds exactly these fields with their types, names the key of its file and hashes to its `payload_sha256`, and when its values pass the record check of their measurement. Any other record stops the run with an error that names the file and the command that drops it, `urban-pi cache --build BUILD --drop PATH` with both paths absolute, so that it works from any folder. Fresh values pass the same check before they are written, and values that fail it make the deck's own failure record. A measurement without a record check stops the run before any deck. Each testbench module registers its record check beside its measurement, and `urban_pi/cache.py` holds the record format and the helpers that the checks share.

A deck's own failure is a cached record with its message. ngspice ran to its end and printed an error line (a singular matrix, a time step too small, a model the deck does not define), or the measurement found no crossing. Failures outside the deck are never cached. They stop the run with the deck's name when ngspice ended by a signal or could not be started, when the OSDI library did not load ("Error opening osdi lib"), when a model type is unknown ("Unknown model type"), when an include is missing ("Could not find include file"), when ngspice stopped while reading its input ("fatal error in ngspice", which a card cut short after `name=` gives), when a stored copy is missing or changed, and on an I/O error in the run folder, the store or the cache. ngspice's own line about an option it did not take ("unsupported integration method", "Option maxord > 6 not allowed") and a file it could not open ("out.raw: Read-only file system") stop the run too. ngspice says nothing when a write fails on a full disk, so a run that ended normally without a complete raw file, or a deck failure met with less than 64 MiB free, stops the run with the free space named. Queued decks are then cancelled, and decks already running finish and keep their records.

ngspice 45 says nothing when a card is cut between two whole parameters. The model loads with the parameters that are left and the deck runs as if the card were whole. A parameter name cut before its `=` gave a diode model undefined values and a cached "timestep too small", and made ngspice end by SIGSEGV on the BSIM-CMG card.

Workers are started by a forkserver, ignore SIGINT, and on SIGTERM kill their ngspice and exit without a record. ngspice runs in a session of its own, so Ctrl-C at the terminal reaches only the main process, which then stops every worker and ngspice. A worker also takes SIGTERM when the forkserver ends, and the forkserver ends with the main process, even one killed with `kill -9`.

Progress lines name the stage and count over the whole run, for example `tt arcs: 40 of 100 decks simulated, 3 failed, 12 from cache`. The failures include failed records from the cache.
