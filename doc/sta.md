# OpenSTA beside ngspice

Each net of the CI sample is also timed by OpenSTA 3.1, so that its delay calculators stand beside ngspice and our own calculator. The nets bench does this after the distributed nets have run, at every corner, once on our tables of the corner and once on the kit's. Our tables (`build/tables/`) are the written Liberty with the arcs into FAx1's SN, which the bench's SN nets need and the written Liberty leaves out.

## Files

- `urban_pi/spef.py` writes one IEEE 1481 SPEF file a net under `build/spef/`, in ps, fF and ohm. The file and the net are named by the net list's name with `.` written as `__` and `=` as `_`, so every field stays readable and the output pin is part of it. The driver's output pin and the receiver's pin `A` are the end nodes, and the inner nodes are numbered. Every node carries its ground capacitance with the quiet neighbours' coupling counted to ground. The receiver's pin capacitance is not in the file, since OpenSTA takes it from the Liberty.
- `urban-pi spef` writes the SPEF of every net of the list, or of the CI sample with `--sample`.
- `urban_pi/sta.py` writes a structural Verilog module a net, with the driver instance `drv`, its side pins tied to `1'b0` or `1'b1`, the wire, and the INVx2 receiver `rcv`, whose output carries the 1 fF load. A top module instantiates every net, and `sta/dcalc.tcl` reads the Liberty, the netlists and each SPEF under its net's instance.
- `sta/dcalc.tcl` sets the 20 ps input slew, and runs `report_edges` and `report_dcalc` on every net and prints the receiver pin's slew. Python writes only the settings that name the files, the nets and the calculator, and reads the report.

## Reading the report

- The tied pins disable every arc of the driver but the one whose condition holds, and the default arc too. `sta.py` takes the delay of the one enabled arc and fails when there is not exactly one. A transition that the tied pins rule out inside that arc, as in XOR2, is marked disabled and is not taken.
- `report_dcalc` prints the pi model from the driver outwards, `Pi model C2= Rpi= C1=`. OpenSTA's C2 is our C1, the near capacitor, and its C1 is our C2. `tests/test_sta.py` holds this mapping against `urban_pi/reduce.py` on one net.
- Every line of the report must be of a known form. An unknown line, an `Error` line, a missing net or calculator and a report that does not end are each a failure.

## OpenSTA's behaviour that matters here

- OpenSTA takes a SPEF with a pin missing from `*CONN`, a wrong total or a piece that no resistor reaches without a word, and one with an unknown unit with only a warning. `sta.py` therefore reads every SPEF with our own strict reader before OpenSTA sees it.
- OpenSTA 3.1 ended by SIGSEGV in `report_dcalc` on a FAx1 net of the sample when one session switched from a `dmp_ceff` calculator to `arnoldi`. Each calculator therefore runs in a session of its own, and the sessions run side by side.
- The slew that OpenSTA carries at the receiver pin is the worst over every arc of the driver, including the arcs that the tied pins disable. On AOI22, OAI21 and XOR2 it is the slew of a slower side state, and `reports/dcalc.md` says so beside its figures.
- The kit's SIMPLE Liberty draws ten `Warning 1212` lines at every corner, for timing groups from an output port (FAx1's arc from CON to SN, which we do not time). They are the kit file's own, and the bench prints them as `kit_liberty_warnings`, which gates nothing. Every other warning counts in `sta_warnings`, which signoff holds at 0. The kit ships some libraries in two releases, and at ff one release's SIMPLE file is a link to the other's, so the bench reads only the first file that holds each cell, and tells the kit's warnings by the resolved path of each file.

## Figures

The nets bench prints, for each library and calculator, the worst and median error of the driver delay and of the receiver-input slew against ngspice of the distributed net, and the count of nets without a figure. These are report figures and gate nothing. `urban-pi report --dcalc` writes `reports/dcalc.md` and its histogram from a run of the bench under signoff, with the nets a CPU-second of our calculator and of OpenSTA.
