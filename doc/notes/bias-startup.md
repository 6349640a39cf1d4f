# Bias start-up

The bias block is a beta multiplier (M1 to M4, M2A to M2D, R1 and R2) on its own PMOS gate line PLOOP, with an output branch that drives the core's gate line PBIAS. The output branch copies the M3 and M2 side of the loop at twice its current: the diodes M5A and M5B on PBIAS, fed by the replica M6A to M6H with R3A, R3B, R4A and R4B, all gated by NBIAS. The drain of the replica sits at the loop's own voltage, so PBIAS equals PLOOP at every corner and the bias current and its temperature behaviour are those of the loop. The 5.6 pF of unit gate on PBIAS then settles with the transconductance of M5A and M5B at 2 uA, and not with that of M3 divided by the margin of the loop's gain. PLOOP carries only M3, M4 and the drains of the loop.

## Start-up of the loop

START is held up by two pull-ups. Three L=20 PMOS in series (MS1A to MS1C, gates on VSS) hold it high on a slow ramp and draw 0.10 to 0.28 uA once the bias runs. The gate of MS4 (about 0.14 pF to VDD) lifts START with a fast ramp, to about 70% of the supply at ss_cold and tt. While START is high, the injector MS3 (W/L of 0.1) pulls PLOOP towards VSS with at most 2.7 to 4.4 uA. M4 mirrors the current of M3 into M1, and MS2, at eight times the W/L of M1, pulls START down while M1 still carries a small part of the bias current, even against the lift of MS4 during a 0.2 us ramp. MS3 therefore lets go on the sensed current, and the loop's own gain carries it to its operating point.

## Slew of the output line

When NBIAS rises, PBIAS is still near VDD, and the replica alone, at 2 uA, would take about 3.5 us to pull 6 pF down by 1.2 V. MO1, a copy of M3 on PBIAS, compares the current of the output line with MO2, about a fifth of the current of M1. While MO1 carries less, SETTLED is low, the inverter MO3 and MO4 raises SLEW, and MO5 pulls PBIAS down through MO6, which NBIAS holds to a mean of 14 to 19 uA (at most 34 uA). The injector lets go with PBIAS 0 to 22 mV above its final value (22 mV at ss_cold, 0.1 mV at ff_passives_high), and the branch settles from above. In the idle state SETTLED is within 25 mV of VDD and SLEW at VSS, and MO5 (L=0.5) leaks too little to move PBIAS.

## Figures

The start-up benches count armed_us from the end of the supply ramp, with the bias settled once VREF stays within 1% of its final value. The core is the extraction and the bias its schematic. The bias current comes from the bias bench, and PBIAS and NBIAS are the means over the last microsecond of the startup_fast deck run by hand.

| Figure | Bias | tt | ss_cold | ff_hot | ff_passives_high |
|---|---|---|---|---|---|
| startup_fast, armed_us | before | 4.755 us | 4.750 us | 4.830 us | 5.469 us |
| startup_fast, armed_us | after | 0.624 us | 0.844 us | 0.226 us | 0.244 us |
| startup, armed_us | before | 1.482 us | 1.813 us | 1.351 us | 1.999 us |
| startup, armed_us | after | 0 | 0 | 0 | 0.055 us |
| idle, idle_current_ua | before | 28.53 uA | 29.28 uA | 30.11 uA | |
| idle, idle_current_ua | after | 30.78 uA | 31.51 uA | 32.40 uA | |
| bias, bias_current_ua | before | 1.0096 uA | 1.0064 uA | 1.0198 uA | |
| bias, bias_current_ua | after | 1.0096 uA | 1.0063 uA | 1.0198 uA | |
| PBIAS, final | both | 0.61729 V | 0.38922 V | 0.86775 V | 0.89733 V |
| NBIAS, final | both | 0.74194 V | 0.77606 V | 0.70346 V | 0.67457 V |

VREF ends at 0.53492, 0.60173 and 0.47277 V at tt, ss_cold and ff_hot with either bias. The output branch and the release reference add 2.25 uA to the idle current at tt. At the other five crossings of benches/crossings.toml the startup_fast figure lies between 0.371 us (ss_cold_high) and 0.970 us (ss_hot), and the startup figure is 0. Over 20 mismatch samples at tt the bias bench gives a standard deviation of 5.7% in the bias current, against 6.5% before, and six samples of startup_fast at ss_cold lie between 0.742 and 0.900 us.

## Injector into NBIAS

The first injector ran from the gate line into NBIAS. At ss_cold after a 1.62 V ramp, the circuit came to rest with START high and the two gate lines shorted together at 0.57 V, drawing 0.16 uA. This happened because MS3 fed M1 with only the little current that the shorted PMOS diode let through, which kept NBIAS too low for MS2 to pull START down. MS3 now pulls the PMOS gate line to VSS, so that the mirror is driven hard enough for MS2 to see the loop current.

## Pull-up gate on NBIAS

The pull-up first had its gate on NBIAS, so that it would nearly turn off once the core ran. During the supply ramp its large gate capacitance, whose channel side sits at VDD, coupled NBIAS up to 0.3 to 0.5 V. MS2 then held START low and the start-up stalled until well after the ramp ended. The gate now goes to VSS, and the idle current is held down by the length of the pull-up instead.

## Decoupling against settling

Each plate of a PBIAS decoupling capacitor also slowed the settling after start-up, because the multiplier recovered from the injector's overshoot with a time constant set by that capacitance and the M3 transconductance, lengthened by the loop gain. With 6.4 pF the current took 3.7 us to come within 2% at ss_cold, and 3.2 pF took 0.96 us. The capacitor was meant to hold the kick from consumer sources switched at their common source. The trim units conduct all the time and are steered at their drains, so PBIAS sees no such kick, and the capacitor was removed.

## Unit gate inside the loop

With PBIAS as the loop's own gate line, the gate of the unit sources (182 units of W=0.42 L=8 um, the comparator tail and the reset sources, about 5.6 pF) sat inside the loop and was fed by about 1 uA. After a 0.2 us ramp at ss_cold the three L=20 pull-ups had lifted START to only 0.14 V at 0.3 us, so the bias stayed in its zero state until about 0.6 us. The injector MS3 (W=1 L=1) then pulled PBIAS to 0.204 V against 0.389 V final and VREF rose to 0.931 V against 0.602 V. The loop recovered with a time constant of about 1 us, and startup_fast gave 4.750 us at ss_cold. The same time constant left VREF 6% high at ss_cold at the end of the 10 us ramp, and startup gave 1.999 us at ff_passives_high (2.001 us in doc/notes/crossings.md). The output branch took the unit gate out of the loop, MS4 lifts START, and MS3 was narrowed to W=0.42 L=4.

## Plain NMOS sink on the output line

The first output branch fed M5A and M5B from two copies of M1 on NBIAS. Their drains sat at PBIAS (0.39 V at ss_cold) while M1's drain sits at NBIAS (0.78 V), so PBIAS settled 1.9 mV high and VREF 1.2% low at ss_cold (0.59467 against 0.60173 V). A replica of the M2 side with its own resistors has its drain at the loop's voltage, and it gives the loop's PBIAS to five digits at every corner.

## Injection held through the ramp

With MS2 at twice the W/L of M1, MS4 held START high through a 0.2 us ramp, because its displacement current (about 1.4 uA at ff_hot) was more than MS2 could sink at low current. MS3 then held PLOOP near 0.36 V while VDD rose, the loop current overshot, and VREF rose to 0.639 V against 0.473 V at ff_hot (0.923 us). A smaller lift (W=2 L=2) cured ff_hot but left START at 0.78 V at ss_cold, where MS3 injected so little that the loop ran only after 0.6 us (0.795 us). MS2 at eight times the W/L of M1 with the full lift pulls START down against MS4. As W=8 L=4 it put about 0.25 pF more on NBIAS and stretched the recovery of the loop to about 0.25 us (0.953 us at ss_cold), so it is drawn as W=2 L=1.

## Release of the output injector

With MO2 at half of the current of M1, the release came too late at the fast corners. PBIAS fell to 0.862 V against 0.897 V at ff_passives_high and recovered from below with the time constant of the output line, about 0.2 us (0.975 us). MO2 at a fifth of the current of M1 lets go about 20 mV above the final value at ss_cold, which the release delay uses up at ff (0.844 us at ss_cold, 0.244 us at ff_passives_high).

The bench figures in the table and at the crossings come from `signoff sim signoff/snipad.toml BENCH` at tt, ss_cold and ff_hot and from `signoff sim benches/crossings.toml BENCH` at the crossings. The waveform figures (START, PBIAS, PLOOP and VREF during the start, the time constants, the injector currents) and the figures of the trial netlists come from ngspice runs by hand of the startup and startup_fast decks on the extracted core, one netlist of the bias at a time, with the same 1% band on the mean of the last microsecond.

## Free-running loop

With this bias the free-running loop drifts over its first ten cycles and its settled cycles spread by about 50 ps, where the bias of run G gave 8 ps (doc/notes/trial-settling.md). The cause has not been found.
