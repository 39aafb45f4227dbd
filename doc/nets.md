# Nets and the pi model

A test net is one driver arc in one side state and input edge, driving a wire of one kind and length into an INVx2 receiver. We simulate it twice in ngspice, once as the distributed wire and once with the wire reduced to its pi model, and compare the delay at the driver output. `urban_pi/testbench/net.py` builds both decks, measures them and checks their records, and `urban_pi/netbench.py` plans the nets and runs them as the `nets` bench under `signoff`.

## Wires

`urban_pi/wire.py` builds a wire as a chain of 25 um segments. Each segment is a pi section with half its capacitance at either end, so a chain of n segments has n resistors and n + 1 nodes. The per-segment values are those of Table I of the dual-rail routing paper.

| Per 25 um segment | Thin | Thick | Dual-rail |
|---|---|---|---|
| Resistance (ohm) | 27.499 | 11.224 | 13.7495 |
| Ground capacitance (fF) | 0.610895 | 0.8552525 | 1.22179 |
| Coupling to each outer neighbour (fF) | 1.7081 | 1.834275 | 1.7081 |
| Total with quiet neighbours, per 100 um (fF) | 16.11 | 18.10 | 18.55 |

- The paper prints the thin-wire ground capacitance illegibly, so we derive it from the thick wire scaled by width, 0.8552525 x 0.1 / 0.14 = 0.610895 fF.
- A dual-rail channel is two thin rails driven together. Their resistances are in parallel and their ground capacitances add. The coupling between the two rails carries no Miller charge and is left out, and each rail keeps its coupling to its own outer neighbour.
- Both outer neighbours are quiet and tied to ground, so each coupling capacitance counts once to ground.
- The paper's self and mutual inductances are left out.

A length that is not a positive whole number of segments is refused.

## The net list

`benches/nets.toml` is written by `urban-pi net-list`, a generated file that we commit. It names each net as `DRIVER.INPUT.OUTPUT.STATE.EDGE.WIRE.LENGTH`, for example `FAx1.A.SN.B=1_CI=1.rise.thin.250`.

| Field | Meaning |
|---|---|
| DRIVER | the cell without its flavour suffix |
| INPUT, OUTPUT | the arc's pins; FAx1 drives a CON net and an SN net from one input |
| STATE | the side pins and their levels joined by `_`, or `none` |
| EDGE | the input edge, `rise` or `fall` |
| WIRE | `thin`, `thick` or `dual_rail` |
| LENGTH | um |

The list holds every series of every driver on every wire at 50, 100, 250, 500 and 1000 um, where the net's total capacitance with the receiver pin stays within the driver's `max_capacitance` in the kit's Liberty. The generator takes the largest INVx2 pin capacitance of our three R libraries for that sum. The weak cells (23.04 fF) thus reach 100 um of every wire, FAx1 (46.08 fF) 250 um of thin wire and 100 um of the others, and BUFx4 (184.32 fF) 1000 um of thin and thick wire and 500 um of dual-rail wire.

The CI sample takes each driver's first input, its longest thin and its longest thick net, and both edges. For each net it takes the side state whose arc in our tt tables (`build/tables/tt/`) has the largest delay at 20 ps and the net's total capacitance. FAx1 contributes its CON and its SN nets, which makes 28 nets. BUFx4's longest thin net is the 1000 um net that shows resistive shielding.

Every net of the list is checked before any net deck runs. Only the receiver's pin-capacitance deck runs first, since the limit check needs its value. A name given twice, a name that does not parse, a side state that does not sensitise the arc, and a net over its driver's `max_capacitance` stop the run with the net named.

## Reduction

`urban_pi/reduce.py` computes the first three moments of the driving-point admittance of an RC tree, Y(s) = y1 s + y2 s^2 + y3 s^3, and from them the pi model of O'Brien and Savarino.

| Element | Formula | Name in code | Name in reports |
|---|---|---|---|
| near capacitance | y1 - y2^2 / y3 | `c_near` | C1 |
| resistance | -y3^2 / y2^3 | `resistance` | R |
| far capacitance | y2^2 / y3 | `c_far` | C2 |

The receiver's pin capacitance is a capacitor at the far node of the chain. We measure it on the receiver of the same netlist with the pin-capacitance deck and take the rise or the fall value by the edge that reaches the receiver. The module also gives the Elmore delay to each sink and the first two moments of the voltage transfer to it, which the far-end model will use.

For a uniform line of total R and C with an open far end the pi model is C/6, 12R/25 and 5C/6. The chain's elements approach these as 1/n^2 in the segment count n, and the tests hold them to that rate.

## Decks

| Template | Circuit |
|---|---|
| `net.sp` | the driver, the segment chain, and INVx2 with a 1 fF load at the far end |
| `pi.sp` | the driver into C1, R and C2 |
| `coupled.sp` | the net between two neighbours of its wire, each line with its own driver and receiver (section Coupled neighbours) |

The ports, side sources, input ramp, the load on the other output and the nodesets come from `urban_pi/testbench/common.py`, as they do for the arc decks.

Both decks include the models only through one header file, which sets the card, the temperature and the supply. Under `signoff` that header is `$SIGNOFF_HEADER`, and the driver and receiver are cut from `$SIGNOFF_NETLIST`, so the bench sees the same card and cells as signoff's own runs. Outside signoff, `urban-pi nets-bench --corner tt` writes a header from the kit's card of the corner.

- The input is a straight ramp of 20 ps from 10 to 90 %, so its full swing lasts 25 ps.
- The unmeasured output of FAx1 carries a copy of the measured load, the chain and its receiver in `net.sp` and the pi model in `pi.sp`, as the arc decks load both outputs with the point's load. The net list records this as `other_output = "copy"`, and a list with any other value is refused.
- One operating-point deck per driver, side state and input edge feeds `.nodeset` lines to both decks, as in characterisation.
- The transient stops at the ramp plus the driver's delay and twice its slew at the net's total capacitance, looked up in the kit's table of the arc with linear extrapolation, plus three Elmore delays of the wire. The driver's delay dominates on long nets from weak cells.
- The largest time step is the smaller of the kit's slew and the input slew over 25.
- A deck whose driver output, far end or receiver output has not settled within 1 % of the rail at the stop time runs again at twice the stop time, at most twice. A deck that still misses fails the bench, and nothing is filled in for it.

## Coupled neighbours

`urban_pi/testbench/coupled.py` builds `coupled.sp`, a victim net between its two outer neighbours, and measures the victim's delay and slew at its driver output, at its far end, which is the receiver's input, and at the receiver's output.

- Each of the three lines is a chain of 25 um segments of the victim's wire and length, with its own ground capacitance Cg at its nodes.
- Node by node the victim couples to each neighbour by Cc, split at the segment ends as the chain splits its capacitance. Each neighbour's far side couples by Cc to a quiet line at ground, as in the single net.
- Each line has its own driver, the victim's cell in its side state, and its own INVx2 receiver with the 1 fF load. The side pins of the three drivers share one set of sources.
- The case is `same`, `quiet` or `opposite`. The neighbours' inputs ramp with the victim's, ramp against it, or stay at the victim's starting level, which holds their outputs where they start. All ramps start together, so they cross 50 % at the same time. Any other case name is refused.
- The victim takes the operating point of the net deck. A neighbour takes that of its own starting state under its own node names, which for opposite switching is the state before the other input edge.
- The unmeasured output of FAx1 on each line carries the single net, its chain with both couplings to ground and its receiver.
- The stop time, time step and retries are those of the net deck. A deck has settled only when the victim's probes and both neighbours' far ends lie within 1 % of their rails, and a quiet neighbour must be back at the level it started from.

The single-net model is the net deck on `wire.chain(name, length, beta)`, whose segments carry Cg + beta x 2 Cc to ground. Beta must lie in 0 to 3, and beta 1 gives the chain of section Wires, equal to it value for value. `coupled.single_net_plan` reduces the chain at beta again for the stop time and keeps the driver's estimate at beta 1, so a net at a large beta may need the retry at twice the stop time.

`tests/test_coupled.py` runs INVx2 into 250 um of thin wire at the kit's tt corner. Its run on the working copy after commit f459fda gave these far-end delays in ps.

| Input edge | beta 0 | beta 1 | beta 2 | same | quiet | opposite |
|---|---|---|---|---|---|---|
| rise | 20.39 | 80.90 | 141.25 | 33.90 | 65.17 | 149.26 |
| fall | 23.05 | 95.04 | 166.79 | 38.92 | 81.75 | 209.01 |

- With its couplings taken to ground instead of to the neighbours, the quiet deck reads the single net's delays to 6e-10, which ties the deck to the net deck.
- Quiet neighbours held by their drivers are not the grounded neighbours of the single net. Their far ends move 72 to 104 mV towards the victim's edge, and the victim's far end reads 14 to 19 % faster than the single net at beta 1. The quiet case therefore needs a beta of its own, like the other two.
- Opposite switching reads above beta 2 on both edges, by 6 % rising and 25 % falling.

### The beta study

`benches/coupled_study.py` runs each series of the CI sample on the longest net of the net list in thin, thick and dual-rail wire, 42 nets, in the three cases and at every beta of the sweep, at tt, ff and ss. `urban_pi/beta.py` matches each coupled far-end delay to a beta by linear interpolation on its net's sweep, and fits one beta a case and input edge by least squares on the first half of the nets, alternate nets in name order. The summed squared error is a parabola between two betas of the sweep, so the fit takes each interval's least point in closed form. The study writes `benches/beta.toml`, a generated file that names its run.

Its run after commit 8e63d16 gave every net a figure and a matching beta. Over the fitting half at all three corners the fitted betas and the spread of the nets' own betas were as follows.

| Case | Input edge | Fitted beta | Least | Most | Nominal factor's worst error, all 42 nets |
|---|---|---|---|---|---|
| same | rise | 0.508 | 0.195 | 0.606 | -70.9 % |
| same | fall | 0.381 | 0.194 | 0.682 | -73.4 % |
| quiet | rise | 0.896 | 0.725 | 0.942 | +27.8 % |
| quiet | fall | 0.865 | 0.723 | 0.928 | +24.2 % |
| opposite | rise | 1.881 | 1.705 | 2.799 | -24.4 % |
| opposite | fall | 2.174 | 1.450 | 2.739 | +32.7 % |

The nominal factors miss by 24 to 73 %. The nets' own betas spread widely around the fitted one, most for same and opposite switching, so one beta a case and edge may not hold the held-out half to 5 %. The `coupled` bench that would measure that on the second half is not built yet.

## The nets bench

`urban-pi nets-bench` runs the CI sample at the corner that `signoff` names and prints `pi_delay_worst_pct`. It is the worst relative error of the driver-output delay of the pi deck against the distributed net, among the nets whose two delays differ by more than 2 ps, and 0 when none does. Signoff holds it to 5 % at tt, ff and ss (row `pi_delay`).

The bench prints the count of decks simulated and read from the cache. The cache key hashes the content of every file a deck includes, not its path, so when signoff plants a fault in a copy of the project the distributed nets come from the cache and only the decks that the fault changes run again.

The fault `tests/faults/pi_swap_c1_c2.patch` swaps C1 and C2. On BUFx4 into 1000 um of thin wire, C2 is five times C1, and the swapped model puts the large capacitor at the driver. `tests/test_netbench.py` works this case with a linear driver fitted to our BUFx4 table and shows that the swap moves the delay by more than 5 %.

The figures of the last clean run are in `reports/nets.md`, which names that run. In the clean CI run of commit db9a7cc, the worst errors were 1.39 % at tt, 0 at ff (no net off by more than 2 ps) and 1.30 % at ss, and the swapped pi model gave 42.9, 68.4 and 24.4 %. On the 100 um nets of the weak cells, where the wire's own resistance hardly matters, the pi deck reads 0.9 to 1.4 % slower than the distributed net. There the two decks differ mainly in the receiver, a linear capacitor of the pin's full-swing capacitance in one and INVx2's gate in the other. We have not run a deck that separates the two.

## The full net set

`benches/nets_full.py` runs every net of the net list, not only the CI sample, through the machinery of the nets bench in each flavour and corner, outside CI. ngspice simulates the distributed net and its pi model, and our calculator solves each net on our tables and on the kit's Liberty. OpenSTA and the lumped decks are left out there. A net that fails keeps its reason, and the rest of its group runs again in halves, so one failed deck costs one net. `benches/nets_full_report.py` writes `reports/nets_full.md` and one histogram a flavour, and prints a pending row for each net past a bound.

Its run at commits d2a5559 (R) and a581c46 (L and SL) ran the 556 nets in R, L and SL at tt, ff and ss, about 5060 CPU-s of ngspice in all. The kit's `max_capacitance` of the L and SL drivers equals R's, so no net was refused.

- Every net met every bound but one. SL's BUFx4 rising into 1000 um of thin wire at ff read +5.51 % driver delay and -10.21 % far-end slew, as the design review expected, and stands in `signoff/pending` with its figures.
- One net of L at ss, OAI21xp5 into 100 um of dual-rail wire, has no figure. Its net deck stopped on a singular matrix inside the receiver, and it stands in `signoff/pending` too.
- In the same session `benches/ceff_speed.py` timed our calculator at 23.4 nets a second over the whole net list on our R Liberty at tt, against 1171 for OpenSTA's `report_dcalc` with `dmp_ceff_two_pole`, a ratio of 0.020.
