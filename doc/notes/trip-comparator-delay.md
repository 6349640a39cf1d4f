# Trip comparator delay and the trip level

The comparator adds a delay from the moment the ramp crosses VREF to the fall of CMPB. That delay is part of the fixed share of the dead time that the trim law has to carry, and any part of it that grows as the code lowers the trip level works against the trim.

## NMOS input pair

The first comparator had an NMOS pair (nfet_01v8_lvt, W=2 um, L=0.5 um) on a tail from NBIAS. The pair needs about 0.5 V of gate-source voltage plus the drop over its tail switch and tail source, so below a trip level of about 0.65 V the tail node sits near 0 V and the tail current collapses. With a trial reference of 26 units and 31 half units, measured at tt on the schematic (single photon, 10 ps step):

| Code | VREF | Comparator delay |
|---|---|---|
| 0 | 0.73 V | 2.5 ns |
| 31 | 0.46 V | 6.1 ns |

A wider pair and twice the tail current did not change the delay at code 31. The trip level had to stay between about 0.6 V (comparator headroom) and 0.75 V (reference unit headroom at ss_cold), which held the reference slope to about 1/155 of its value per code.

## PMOS input pair

The comparator is now a pfet_01v8_lvt pair (W=4 um, L=0.5 um, wells on VDD) with an NMOS mirror load, a low-threshold NMOS second stage into the Schmitt trigger, and a tail from PBIAS that flows only while the ramp runs. The tail source (W=16 um, L=1 um, about 19 uA at tt) sits on VDD, and the tail switch (gate GATEB) sits below it, so the gate line sees no swing when the tail turns on. MCOFF holds the first-stage output low and MKUP holds CMPB high while idle.

The first trial of this pair lagged its DC transfer by about 4 ns. The DC transfer switches within 30 mV of VREF, but in the transient the first-stage output (CMP) starts from near 0 V. Before the crossing, the mirror device that sinks the ramp side's current is in triode and pulls CMP to ground, so after the crossing CMP has to climb all the way to the second stage's threshold. The current that charges it is the difference between the two halves of the pair, and it grows only as fast as the ramp's overdrive does (about 30 mV/ns at the untrimmed code, against a transition of the pair of about 100 mV). With a tail of a few uA the climb to about 0.9 V took 4 to 5 ns. The tail node plays no part, since it moves by only about 0.1 V across the crossing, and in the schematic the well connection adds no capacitance (a well on the tail node would add its well capacitance there once drawn, so the wells are now on VDD). The first version of the present comparator, with a small tail, showed the same lag:

| Tail | Second stage | Code 0 | Code 13 | Code 31 |
|---|---|---|---|---|
| 1.8 uA (W=8 um, L=4 um) | nfet_01v8 as the mirror, 1.1 uA load | 5.6 ns | 5.1 ns | 4.7 ns |
| 9 uA (W=8 um, L=1 um) | nfet_01v8 as the mirror, 5 uA load | | 2.6 ns | |
| 19 uA (W=16 um, L=1 um) | nfet_01v8_lvt, W=1 um, L=0.5 um, 2 uA load | 2.0 ns | 1.8 ns | 1.5 ns |

The fix is a larger tail, which costs nothing in the idle current because it only flows during the hold-off, and a second stage that trips at about 0.6 V rather than 0.9 V, so the first stage swings less. The remaining delay depends on the ramp slope, not on the trip level. It falls from code 0 to code 31 because the ramp is steeper there, so part of it scales with the ramp time like the ramp itself. The trip levels now run from 0.65 V at code 0 to 0.37 V at code 31 at tt without the delay growing at the low end.

The figures come from the single-photon deck of the reset bench with its control section replaced by measures of the ramp, VREF and CMPB (schematic, 10 ps step, at tt). The delay is still above the 1 ns aimed at. A positive feedback PMOS from CMPB into CMP gained only 0.15 ns and was not kept. A further cut would need a preamplifier ahead of the slewing node, or a first-stage output held near the second stage's threshold before the crossing.
