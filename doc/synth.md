# Mapping with Yosys

Every Liberty we write must serve synthesis as well as timing. The `synth` bench therefore has Yosys and ABC map small designs onto our R library of each corner, counts the cells left unmapped, and has OpenSTA read the mapped netlists. It simulates nothing, so no corner's models bear on it, and its `[[bench]]` says so with `no_corners`. Each run maps onto our Liberty of every corner, which CI writes to `build/lib/<corner>/`, and its figures count over all corners. `signoff` still starts it at each of its corners side by side, so a run under `signoff` maps in the folder `$SIGNOFF_DIR` that signoff gives it. `--corner` maps onto one corner's Liberty alone.

## Designs

The designs are combinational, since our Liberty has no flip-flop, latch or tie cell. Each names its top module `top`, so that the Yosys script and the OpenSTA script are the same for all of them.

- `synth/adder4.v` is a 4-bit ripple adder of four full adders, with inputs `a[3:0]`, `b[3:0]` and `ci` and outputs `s[3:0]` and `co`.
- `synth/compare4.v` is a 4-bit magnitude comparator of unsigned words with the outputs `gt`, `eq` and `lt`. It makes ABC draw on AOI22, OAI21 and the inverter as well.

## Running Yosys and OpenSTA

- `urban_pi/synth.py` copies a design as `design.v` and the Liberty as `cells.lib` into its run folder `build/synth/<corner>/<design>/`, and runs `yosys -q -l yosys.log -s synth/map.ys` there. Python supplies no other input.
- `synth/map.ys` reads the design, runs `synth -flatten -top top`, maps with `abc -liberty cells.lib`, cleans, writes `mapped.v` and writes `stat -liberty cells.lib` to `stat.txt` and the log.
- `mapped.v` is written with `-noexpr`, so that a gate ABC did not map stands as an instance of its Yosys type, such as `$_AND_`, and is counted rather than written as an expression.
- `sta/mapped.tcl` runs in the same folder. It reads the Liberty and the mapped netlist and links the top module, and nothing more.
- Yosys and OpenSTA run with `TMPDIR=/tmp` and a time-out of 300 s.

## What is counted

The bench prints the cells of each design and two figures.

| Figure | Counts | Limit |
|---|---|---|
| `unmapped_cells` | instances, over all designs, whose type is not a cell of the Liberty | 0 |
| `synth_sta_warnings` | `Warning` and `Error` lines of OpenSTA, over the sessions of all designs | 0 |

- The instances are read from `mapped.v` and from `stat.txt`, and the two must agree type by type.
- Each design has an OpenSTA session of its own, and each session reads the Liberty. A warning on the Liberty therefore counts once a design.
- OpenSTA takes an unknown cell in the netlist as a black box with a warning, so an unmapped cell raises both figures.
- A missing tool or file, a Yosys or OpenSTA run that exits non-zero, a time-out, a line of `mapped.v`, `stat.txt` or the OpenSTA output that does not read, and a netlist that disagrees with the statistics each stop the bench with exit 2 and no figure.

## Behaviour of Yosys and ABC that matters here

- ABC does not leave a combinational gate unmapped. With NAND2xp33, XOR2xp5 and AOI22xp5 cut out of the tt library, ABC stopped on an assertion in its mapper and Yosys exited with 1 on the adder, so such a library fails the bench rather than showing unmapped cells. `tests/test_synth.py` holds this case.
- What ABC does not map stays as a Yosys cell. A latch in a design stays as `$_DLATCH_P_`, which the tests use as the case one past the limit of both figures.
- ABC warns in the Yosys log that FAx1 has two outputs, and no mapping of ours used it.

## Figures

In the clean CI run of commit 27343be, with Yosys 0.69 and OpenSTA 3.1.0, every run of the `synth` bench mapped both designs alike onto the Liberty of tt, ff and ss and printed `unmapped_cells = 0` and `synth_sta_warnings = 0`, and both rows passed. The CI run of commit 303bc57 printed the same figures, but signoff refused them there, since a bench that reads no header and prints the same at every corner must say `no_corners`.

| Design | Cells |
|---|---|
| `adder4` | 12 NAND2xp33, 8 XOR2xp5 |
| `compare4` | 2 AOI22xp5, 14 INVx2, 9 NAND2xp33, 4 OAI21xp5, 1 XOR2xp5 |
