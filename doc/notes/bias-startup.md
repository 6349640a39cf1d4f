# Bias start-up

The bias block is a beta multiplier whose start-up senses NBIAS. An always-on pull-up of three long PMOS devices in series (MS1A to MS1C) holds START high while the core is off, so the injector MS3 pulls PBIAS down and the mirror drives current into M1. Once the core runs, MS2 (a copy of M1 at twice its width) pulls START low and MS3 turns off. The pull-up is left drawing 0.10 to 0.28 uA.

## Injector into NBIAS

The first injector ran from PBIAS into NBIAS. At ss_cold after a 1.62 V ramp, the circuit came to rest with START high and PBIAS and NBIAS shorted together at 0.57 V, drawing 0.16 uA. This happened because MS3 fed M1 with only the little current that the shorted PMOS diode let through, which kept NBIAS too low for MS2 to pull START down. MS3 now pulls PBIAS to VSS. The mirror is then driven hard enough that MS2 is sure to see the core current.

## Pull-up gate on NBIAS

The pull-up first had its gate on NBIAS, so that it would nearly turn off once the core ran. During the supply ramp its large gate capacitance, whose channel side sits at VDD, coupled NBIAS up to 0.3 to 0.5 V. MS2 then held START low and the start-up stalled until well after the ramp ended. The gate now goes to VSS, and the idle current is held down by the length of the pull-up instead.

## Decoupling against settling

Each plate of a PBIAS decoupling capacitor also slows the settling after start-up, because the multiplier recovers from the injector's overshoot with a time constant set by that capacitance and the M3 transconductance, lengthened by the loop gain. With 6.4 pF the current took 3.7 us to come within 2% at ss_cold, and 3.2 pF took 0.96 us. The capacitor was meant to hold the kick from consumer sources switched at their common source. The trim units now conduct all the time and are steered at their drains, so PBIAS sees no such kick, and the capacitor was removed. The gate capacitance of the unit sources on PBIAS (96 units at L=8 um and 62 quarter-unit devices at L=16 um, several pF) now sets the settling, which the startup bench measures.
