# Cost of a table point

We budget 0.1 CPU-s of ngspice a table point. The cost of a point comes from solving its operating point and from the time steps of its transient, and on FAx1 the operating point took most of it before the operating-point stage. The runs below set that stage, the integration rule and the steps a slew, and time a FAx1 net deck with and without the stage. `reports/characterization.md` gives the cost of the whole CI sample with the time of each CI step.

## Before the operating-point stage

Run: `benches/cost_probe.py` at commit 671b8f9, the first series of each cell at tt, on the kit's index or the grid then committed, one transient a point with its own operating point.

| Series | Points | CPU-s a point |
|---|---|---|
| FAx1_ASAP7_75t_R/CON/A/!B & CI/rise | 49 | 16.89 |
| AOI22xp5_ASAP7_75t_R/Y/A1/A2 & !B1 & !B2/rise | 49 | 0.062 |
| NAND2xp33_ASAP7_75t_R/Y/A/B/rise | 88 | 0.032 |
| INVx2_ASAP7_75t_R/Y/A/none/rise | 108 | 0.030 |

FAx1 cost 570 times an INVx2 point. Its operating point failed the direct solve on every transient, and gmin or source stepping took most of the time. With 36 series of FAx1 at three corners, the R library alone would have taken hours of CPU, and a whole-cell fallback would have dropped FAx1, which the locked cell list requires.

## Integration rule and steps a slew

Run: `benches/step_study.py` at commit 16fcd0d, the first series of INVx2 and of FAx1 at tt on the kit's index, against the trapezoidal rule at 80 steps a slew. It ran beside a CI run, so its CPU figures read high and are left out here.

| Cell | Rule | Steps a slew | Worst delay difference (ps) | (%) | Worst slew difference (ps) | (%) |
|---|---|---|---|---|---|---|
| INVx2 | trapezoidal | 20 | 0.119 | 0.065 | 0.720 | 0.353 |
| INVx2 | trapezoidal | 25 | 0.069 | 0.054 | 0.423 | 0.212 |
| INVx2 | trapezoidal | 40 | 0.044 | 0.029 | 0.140 | 0.077 |
| INVx2 | Gear | 25 | 0.253 | 0.152 | 0.634 | 0.412 |
| INVx2 | Gear | 50 | 0.120 | 0.073 | 0.123 | 0.098 |
| INVx2 | backward Euler | 400 | 0.381 | 0.167 | 0.472 | 0.176 |
| FAx1 | trapezoidal | 20 | 0.170 | 0.103 | 0.614 | 0.292 |
| FAx1 | trapezoidal | 25 | 0.127 | 0.077 | 0.632 | 0.170 |
| FAx1 | trapezoidal | 40 | 0.041 | 0.061 | 0.233 | 0.059 |
| FAx1 | Gear | 25 | 0.230 | 0.117 | 1.093 | 0.392 |
| FAx1 | Gear | 50 | 0.093 | 0.049 | 0.254 | 0.094 |
| FAx1 | backward Euler | 400 | 0.651 | 0.217 | 0.902 | 0.335 |

We run the trapezoidal rule at 25 steps a slew. A point that stalls climbs to Gear's rule at 50 and 400 steps a slew and last to backward Euler at 400. Gear's rule at 50 stays within 0.26 ps and backward Euler at 400 within 0.91 ps of the reference here. Gear's rule at 400 was not in this study.

## FAx1 net deck with and without the operating-point stage

Run: `benches/net_cost.py` at commit 550a0e4, on one worker, every FAx1 net of the CI sample on thin wire at tt, ff and ss, with the other output carrying a copy of the net. Each net ran once with the nodesets of its operating-point deck and once with none. `reports/net_cost.json` holds the figures.

| Net | Corner | Operating point (CPU-s) | With nodesets (CPU-s) | Without (CPU-s) | Delay with (ps) | Delay without (ps) |
|---|---|---|---|---|---|---|
| FAx1.A.CON.B=0_CI=1.rise.thin.250 | tt | 0.128 | 1.016 | 1.720 | 262.881 | 262.881 |
| FAx1.A.CON.B=1_CI=0.fall.thin.250 | tt | 0.167 | 2.062 | 2.123 | 347.444 | 347.444 |
| FAx1.A.SN.B=0_CI=1.rise.thin.250 | tt | 0.088 | 1.977 | 1.927 | 786.899 | 786.899 |
| FAx1.A.SN.B=1_CI=0.fall.thin.250 | tt | 0.086 | 1.244 | 1.799 | 839.917 | 839.917 |
| FAx1.A.CON.B=0_CI=1.rise.thin.250 | ff | 0.166 | 1.293 | 1.119 | 182.522 | 182.521 |
| FAx1.A.CON.B=1_CI=0.fall.thin.250 | ff | 0.196 | 1.434 | 1.310 | 228.282 | 228.282 |
| FAx1.A.SN.B=0_CI=1.rise.thin.250 | ff | 0.185 | 1.424 | 1.362 | 530.918 | 530.916 |
| FAx1.A.SN.B=1_CI=0.fall.thin.250 | ff | 0.194 | 1.618 | 1.738 | 550.716 | 550.716 |
| FAx1.A.CON.B=0_CI=1.rise.thin.250 | ss | 0.102 | 1.489 | 1.797 | 411.820 | 411.820 |
| FAx1.A.CON.B=1_CI=0.fall.thin.250 | ss | 0.165 | 2.400 | 2.485 | 569.350 | 569.350 |
| FAx1.A.SN.B=0_CI=1.rise.thin.250 | ss | 0.115 | 2.429 | 3.784 | 1241.508 | 1241.508 |
| FAx1.A.SN.B=1_CI=0.fall.thin.250 | ss | 0.163 | 3.341 | 2.780 | 1381.605 | 1381.605 |

Both runs of each net give the same delay within 0.002 ps. With `rshunt`, `abstol` and KLU in the options, a FAx1 net deck no longer spends anything like the 16.9 CPU-s a point of the arc decks before the stage, and the nodesets change its CPU time less than the spread between repeated runs. Two earlier runs of the script at the same commit, one of them beside a CI run, gave the same deck up to 50 % more or less CPU time. We keep the stage, as characterisation does, since its deck costs at most 0.2 CPU-s and serves every net of its driver, side state and edge.

`reports/characterization.md` takes the bench budget from the dearest of these decks, or from the dearest net or pi deck of the CI run's nets bench where that is dearer, since a deck costs more with every core busy.
