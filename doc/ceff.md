# Effective capacitance

`urban_pi/ceff.py` computes a driver's response to a pi load from one NLDM arc, our own table or the kit's, by charge matching in the manner of Dartu, Menezes and Pileggi. We use two effective capacitances. Ceff1 times the edge up to its delay threshold, and Ceff2 times its late part, which the wire resistance holds back. The nets bench holds the calculator to ngspice of the distributed net, and the paths bench writes the SDF of the timed paths from it (`doc/paths.md`).

## Driver

The driver is a Thevenin source, a saturated ramp with a start and a duration behind a resistance.

- The resistance is the table's delay slope at the net's total capacitance, read over 1 fF and multiplied by ln(1 / (1 - v)) for the delay threshold v, which is ln 2 at 50 %. OpenSTA's dmp calculators take it the same way.
- It is clamped to the largest resistance whose step still meets the table's slew at the load, since no ramp behind a larger one can. Where the clamp leaves only a step, the result counts it (`steps`).
- At a load C, the start and duration are set so that the source into a lumped C meets the table's delay and slew at C. The start follows in closed form. The duration is the root of a slew that falls steadily with it, found by bisection between a step and the fastest ramp.

The resistance is about half the resistance whose step would give the same delay slope, which leaves the ramp room to meet the slew.

## Two effective capacitances

- Ceff1 starts at the total capacitance. The source fitted at Ceff1 drives the pi load, and Ceff1 becomes the capacitance that takes the same charge as the pi load up to the driver output's delay threshold.
- Ceff2 starts at Ceff1. It becomes the capacitance that takes the same charge as the pi load between the delay threshold and the late slew threshold. On a strongly shielded net Ceff2 exceeds the total capacitance, and its lookups past the table's index are counted.
- Each iterates until it changes by less than 0.01 %, at most 50 times. Both counts are part of every result. Running out of iterations is an error for that net, and the net gets no figure.

The driver waveform is the Ceff1 source's response on the pi load up to the delay threshold, and the Ceff2 source's response after it, moved in time so that both cross the delay threshold together. The driver delay is read at that joint. The driver slew runs from the first part's early crossing to the second part's late crossing.

## Far end

Each sink's far-end delay and slew come from the driver waveform through the two-pole model of its transfer, 1 / (1 + b1 s + b2 s^2), fitted to the first two transfer moments of `urban_pi/reduce.py`. Source, pi load and transfer form one linear system driven by a ramp, so each part is solved exactly with matrix exponentials. The second part starts from the transfer's state at the joint. The Elmore delay stands beside these figures.

## Against ngspice

The nets bench compares each figure with ngspice of the whole distributed net (`net.sp`), measured at the same pins with the same thresholds. A figure counts when it is off by more than 2 ps, and the worst relative error over the CI sample is the bench's figure.

| Figure | Nets | Bound |
|---|---|---|
| `ceff_delay_worst_pct` | all | 5 % |
| `far_delay_worst_pct` | all | 5 % |
| `far_slew_worst_pct` | unshielded | 5 % |
| `far_slew_shielded_worst_pct` | shielded | 10 % |
| `kit_ceff_median_pct` | Ceff1 lookup inside the kit's index | median 25 % |
| `ceff_missing` | all | 0 |

The gated driver delay is the calculator's own, where the Ceff1 source crosses the delay threshold on the pi load. That is not the table's delay at Ceff1. The bench therefore also runs the driver into one capacitor of Ceff1 (`lumped.sp`), with FAx1's unmeasured output carrying the same, and splits the driver-delay error into three terms.

- The table at Ceff1 against the lumped run, which is the table's own error.
- The calculator against the table at Ceff1, which is the source on the pi load.
- The lumped run against the distributed net, which is Ceff1 itself.

The clean CI run of commit 62ac797 read these figures, and `reports/ceff.md` gives the histograms, the iteration counts and the split of every net.

| Corner | Driver delay | Far-end delay | Far-end slew, unshielded | Far-end slew, shielded | Kit median | Missing |
|---|---|---|---|---|---|---|
| tt | 1.45 % | 1.43 % | 1.70 % | 4.86 % | 3.22 % | 0 |
| ff | 2.37 % | 0.45 % | 3.59 % | 7.79 % | 1.03 % | 0 |
| ss | 1.37 % | 1.36 % | 0.84 % | 2.65 % | 5.00 % | 0 |

In the same run the `ceff_first_iteration` fault, which returns the first iterate of Ceff1 as if it had converged, read 15.2 % driver delay at ff and failed `ceff_delay`. BUFx4 falling into 1000 um of thin wire at tt shows why the gated delay is the calculator's own. The calculator read 117.49 ps, the lumped run at Ceff1 112.60 ps and ngspice of the net 119.39 ps, so a row gated on the lumped run would read -5.7 % on a correct build.

## Shielded nets

A net is resistively shielded when its Ceff1 is below 80 % of its total capacitance. Its far-end slew is held to 10 %, and every other net's to 5 %.

The table holds a driver's delay and slew into lumped loads only. The tail of its edge into a resistive net is therefore an estimate, and that tail sets the far-end slew of a strong driver on long thin wire. BUFx4 into 1000 um of thin wire reads the widest far-end slew error of the CI sample, and no charge-matching form we tried did better there (`reports/ceff_study.md`). The bound does not widen further. A shielded net of another flavour or of the full net set that misses it is listed by name with its figure in `signoff/pending`.

`benches/ceff_study.py` read the ngspice figures of the clean CI run of commit 62ac797 and solved every net of the CI sample with this method (`reports/ceff_study.md`). The worst far-end slew errors were these.

| Corner | Shielded nets | Worst shielded | Worst unshielded |
|---|---|---|---|
| tt | BUFx4 thin 1000 um, both edges | -4.86 % (rising) | -1.70 % (BUFx4 thick, rising) |
| ff | BUFx4 thin 1000 um, both edges, and thick falling | -7.79 % (thin rising) | -3.59 % (BUFx4 thick, rising) |
| ss | BUFx4 thin 1000 um, both edges | -2.65 % (rising) | -0.84 % (BUFx4 thick, rising) |

The slope source with one Ceff read -8.73 % on the shielded net at ff and -6.02 % on BUFx4's thick net at ff, which is unshielded, so one Ceff fails the 5 % bound there.

## The dropped three-value fit

The earlier driver fitted start, duration and resistance together to three table values, the delay and slew at Ceff and the delay at a second load at 0.8 Ceff. No source of that form meets all three on any net of the CI sample at any corner.

A ramp behind a resistance raises its delay with load by at most ln 2 / ln 9 = 0.315 times its slew over the load, which a step behind the resistance reaches. Our tables raise it by 0.42 to 0.46 times the slew over the load at Ceff. `benches/ceff_study.py` read that from the build of the clean CI run of commit 992a749. Our drivers behave more like a slew-limited current source than a resistance.

The fit therefore fell back on every net to a step behind the largest resistance the slew allows. With that source BUFx4 into 1000 um of thin wire missed the driver delay by 9.17 % at ff and the far-end slew by 11 to 14 % at every corner. The study's "nearest source" rows repeat that form.
