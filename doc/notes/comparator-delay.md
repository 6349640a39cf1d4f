# Comparator delay after the crossing

The aim is a delay from the ramp crossing VREF to the fall of CMPB under 0.5 ns at every corner, so that the comparator adds no part to the dead time that follows the ramp's slope. It is not met. The delay is measured as the ramp's overshoot above the idle VREF at the fall of CMPB, divided by the ramp's slope between half and three quarters of VREF, so an early trip gives a negative delay.

All figures below come from a scratch single-photon deck (not kept) with probes on the ramp, VREF, CMP, CMPB and the recharge gate, run with `signoff sim` on the schematic (`--schematic`) and on the extraction at a 20 ps step.

## Kept design

The first stage is unchanged in its pair and mirror. Its tail moved to its own bias line (doc/notes/trip-reference-kick.md), which removed the early trip that a kicked PBIAS gave at ff_hot.

| Delay after the crossing (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| before, schematic, code 13 | 0.57 | 1.28 | -0.42 |
| before, extracted, code 13 | 1.33 | 2.65 | -0.28 |
| after, schematic, code 13 | 0.80 | 1.17 | 0.51 |
| after, extracted, code 13 | 1.83 | 2.82 | 1.17 |

The after rows are from the tree of run H (ramp capacitor 12.2 um, 64 base and 40 reference units). The extraction adds 0.7 to 1.6 ns, because the first stage's nodes (CMP, N1 and TAIL, each about 30 to 40 fF) carry the wiring of the netlist-driven layout. The figure stays open in signoff/pending.

## Attempts

1. A preamplifier with NMOS diode loads (nfet_01v8_lvt, W = 0.42 um, L = 1 um) ahead of the first stage. Its outputs sat near 1.2 V, which left the first stage's PMOS pair no headroom: 6.1 ns at ss_cold, schematic, code 13.
2. A second stage matched to the mirror (nfet_01v8, W = 0.5 um, L = 0.5 um, against a 9 uA load scaled from the tail), so that it trips with the first stage balanced. It removes the offset but swings CMP by about 0.6 V: 1.6 to 3.2 ns on the schematic.
3. A preamplifier with poly resistor loads (pfet_01v8_lvt pair, W = 8 um, L = 0.35 um, 12 kOhm loads, outputs near 0.3 V, a gain of about 3), the first stage on its outputs with a low-threshold mirror, and the trip level lowered to 0.26 to 0.47 V at tt. On the schematic the delay no longer follows the slope and stays within -0.24 to +0.59 ns over codes 0, 13 and 31 at the three corners. On the extraction it was 2.2 to 3.0 ns, since each preamplifier output carried 57 fF of wiring against its 12 kOhm load, and the extracted dead time at ss_cold and code 31 rose to 20.97 ns, out of the trim's reach. It was not kept.

A further cut needs the preamplifier of attempt 3 drawn compactly, with its outputs a few fF each.

A fourth cut lowered the trip level on the kept first stage (reference resistor of 2 x 22 um, ramp capacitor 15.9 um) to give the tail headroom at ss_cold, where the extracted tail node sits at 1.43 to 1.46 V against a 1.62 V supply, and held the first stage's output low and CMPB high until the hold release instead of the run gate. Over four variants of this cut (pair W = 4 or 8 um, tail 32 or 48 um, with and without the later release) the extraction gave 0.69 to 1.89 ns at ss_cold, but at ff_hot the comparator tripped well before the crossing (dead times of 3.5 to 14.3 ns at the untrimmed code instead of about 17.7 ns), because at trip levels near 0.3 V both halves of the pair conduct over most of the ramp and CMP creeps up to the second stage's threshold. It was not kept.
