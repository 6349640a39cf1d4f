# The comparator's law in the dead-time model

The model (model/deadtime.py) adds up the stages of one loop cycle, each measured at the nodes of its block in the free runs of the model bench. The ramp's slope and the trip level add up over the single bits, and the comparator's delay after the ramp's crossing is a law fitted to the runs.

## First cut: the delay against the slope alone

The first law was t_c = t_0 + V_od / S, fitted over the free runs at codes 0, 1, 2, 4, 8 and 16. At tt (`signoff sim build/mexp/scratch.toml model --corner tt`, build/mexp/run_tt) it missed the free run at code 31 by 2.87% (14.275 ns against 13.878 ns), where the other codes agreed within 0.3%. The comparator's delay at code 31 was 0.365 ns against 0.545 ns from the law. The bit runs span trip levels from 0.658 V down to 0.511 V only, and code 31 lies at 0.374 V, so the law was taken far beyond its points.

A sweep of all codes at tt and at ss_cold (build/mexp/tt and build/mexp/ss, one free run a code) showed that the delay follows the trip level at least as closely as the slope: at tt it falls from 1.54 ns to 0.85 ns between codes 0 and 21, about 3.6 ns per volt of level. Fitted on the bit codes alone and compared with every code of the sweep, the laws below left these largest errors of the delay:

| Law | tt, codes 0 to 22 | ss_cold, codes 0 to 25 |
|---|---|---|
| t_0 + V_od / S | 84 ps | 42 ps |
| t_0 + a V | 31 ps | 193 ps |
| t_0 + a V + V_od / S | 23 ps | 32 ps |

## Fix

The law is t_c = t_0 + a V + V_od / S, and it is fitted over the runs at the bit codes and at code 31, so that it spans the whole range of levels. With it the model met its row at every corner within 0.56% (next section). Its level and slope terms are nearly collinear along the codes, since both move by whole units, so the runs fix their sum along the code range but not each coefficient: the fitted V_od is negative at tt and at ff_hot. The coefficients are therefore not stated as properties of the comparator.

## The ramp's slope below the trip

At ff_hot the first run stopped with no ramp end at code 31 (build/mexp/m2_ff_hot). The comparator there trips while the ramp is about 50 mV below the trip level (the ramp peaks at 0.272 V against a mean level of 0.326 V), so the ramp never reached the 90% point from which its slope was taken. The slope is now taken between 20% and 60% of the level (benches/measure.py, loop_segments), and the comparator's delay after the crossing comes out negative there, down to -2.5 ns at code 31. This early trip is the comparator fault of the review of the drawn core, W6.

## Result

`signoff sim signoff/snipad.toml model --corner C -j 1` (build/mexp/m4_C), extracted core:

| Corner | Largest error (model.error_pct) | At code | Bit weights, worst (units) | Dead time at code 13, model and one photon |
|---|---|---|---|---|
| tt | 0.470% | 31 | 0.037 | 21.348 ns, 21.368 ns |
| ss_cold | 0.552% | 31 | 0.028 | 27.657 ns, 27.645 ns |
| ff_hot | 0.330% | 15 | 0.054 | 15.860 ns, 15.973 ns |

The search logic run on the model's periods at tt finds code 16 (258 ticks), the code that the trim bench finds on the transistor loop.

## Out of sample

The figures above were taken over codes 0, 13, 15, 16 and 31, of which 0, 16 and 31 carry fitted parameters. error_pct is now taken over codes 3, 7, 11, 13, 21 and 27, on which no parameter is fitted, and error_in_sample_pct over the fitted codes apart (run G, extracted core):

| Corner | error_pct | At code | error_in_sample_pct | At code |
|---|---|---|---|---|
| tt | 0.099% | 11 | 0.470% | 31 |
| ss_cold | 0.273% | 27 | 0.552% | 31 |
| ff_hot | 1.279% | 27 | 0.242% | 16 |

At ff_hot the model falls 0.87% and 1.28% short of the free runs at codes 21 and 27 (12.602 against 12.712 ns and 10.148 against 10.279 ns). Between codes 16 and 31 the comparator trips early at that corner (W6), and its fitted delay law, which meets codes 16 and 31, does not follow it between them. The search logic on the model's periods now draws its loop phase from a seed and finds code 16 at tt with 259 ticks.
