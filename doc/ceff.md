# Effective capacitance

`urban_pi/ceff.py` computes the Ceff of a driver arc into a pi load from an NLDM arc, in the manner of Dartu, Menezes and Pileggi. The driver is a saturated ramp behind a resistance. The module is built and tested. The nets bench runs it beside OpenSTA's calculators and prints its errors (`doc/sta.md`), and the paths bench writes SDF of the timed paths from it (`doc/paths.md`). Its own bench rows wait, and `signoff/pending` keeps `unbuilt:ceff` open. The reason is the finding below.

## Method

- The source is a ramp from 0 to the full swing with a start and a duration, behind a resistance. Into a lumped capacitor its response has a closed form, so its crossings are solved directly.
- We fit start, duration and resistance together to three table values at the net's input slew. These are the delay and slew at Ceff and the delay at a second load, 0.8 times Ceff.
- The source drives the pi model (C1, R, C2), and Ceff is the capacitance that takes the same charge as the pi load when the driver output reaches its delay threshold.
- Ceff starts at the total capacitance and is iterated until it changes by less than 0.01 %, at most 50 times. Running out of iterations is an error, and no figure is given for that net.
- The driver delay and slew are read from the source driving the pi model. The far-end delay and slew come from that driver waveform through the two-pole model of the transfer to the sink, 1 / (1 + b1 s + b2 s^2), fitted to the first two moments of `urban_pi/reduce.py`.
- All responses are those of linear systems driven by a ramp, so they are computed exactly with matrix exponentials. Every output edge is handled as a rising one in fractions of the swing, with the library's thresholds of that edge.

## The three-value fit on our tables

A ramp behind a resistance can raise its delay with load by at most ln 2 / ln 9 = 0.315 times its slew over the load. That is what a step behind the resistance gives, and any ramp of finite duration gives less. Our tables raise the delay by 0.42 to 0.46 times the slew over the load at Ceff. Their drivers behave more like a slew-limited current source than a resistance, so no source of this form meets all three table values on any net of the CI sample at any corner.

Where no source meets all three, `fit_source` takes the one that meets the delay and slew at Ceff and comes nearest the third. That is a step behind the largest resistance the slew allows, and the source records its miss at the second load.

`benches/ceff_study.py` runs the CI sample on our own R Liberty and compares it with ngspice of the distributed net. It also runs the same nets with the resistance read from the delay slope at the total capacitance, as OpenSTA's calculators take it, and with the fitted source driving the whole segment chain. The figures of its run are in `reports/ceff_study.md`, which names that run. That run read the build folder of the clean CI run of commit 992a749, and the figures below are its own.

- With the nearest source, BUFx4 into 1000 um of thin wire misses the driver delay by 9.2 % at ff and the far-end slew by 11 to 14 % at every corner.
- With the resistance from the delay slope, the driver delay stays within 2.4 %. The far-end delay misses by 5.75 % and the far-end slew by 8.7 % at ff.
- The whole chain driven by the fitted source gives the same far-end figures as its two-pole model, within half a point. The error lies in the driver's waveform, not in the transfer model.

Neither form meets the 5 % bound of the `ceff_delay`, `far_delay` and `far_slew` rows at every corner, so those rows, the lumped deck and the kit-table median wait for a decision on the driver model.
