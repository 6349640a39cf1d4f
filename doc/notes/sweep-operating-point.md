# False operating points in the trim sweep

The trim_sweep bench finds a new operating point at every code. At a few codes the solver, after gmin stepping, settles on a point where the hold-off loop sits half way: at ss_cold and code 24 GATEB was 0.79 V, the ramp 0.82 V, CMPB 0.80 V, TRIP 0.75 V and SENSE 2 mV. The loop from DET through the hold-off ramp, the trip comparator and the phase latch back to GATEB has no stable static state while DET is high, so a solution with every node at mid level exists, and the solver can land on it.

The transient resolves that state within 20 to 50 ns, but the currents of the resolving pixel pull PBIAS down by about 45 mV (0.389 to 0.344 V at ss_cold). The gate line carries about 5.7 pF of unit gates and the bias runs on about 1 uA, so PBIAS takes about 3 us to return, and the unit current of the whole sweep point is wrong by about 25%. In the sweep this showed up as one code 1.6 ns short at ss_cold, and as a bench stop in 3 of 10 mismatch samples at tt. In sample 1 a recharge fired just before the photon at code 22, so the re-arm measure took that edge, and the next code's run stopped before its own re-arm. Samples 6 and 7 stopped the same way at codes 24 and 16.

A normal hold-off moves PBIAS by only 1.5 mV (ss_cold, code 23, single photon), so the fault belongs to the operating point and not to the circuit.

## Fix

Two guesses that steer the solver were tried first. A nodeset on SENSE alone left code 24 at ss_cold on the false point. An initial condition holding SENSE at VDD during the operating point was worse, because the rest of the pixel then solved to the clamped state and released SENSE at once, so every code ran a full cycle in its first 20 ns. A nodeset on GATEB and the ramp cleared the four codes around 24 at ss_cold, but two of ten mismatch samples at tt still started unarmed.

Every bench deck made by the bench library then set `.options noopiter gminsteps=0 srcsteps=0`, so ngspice skips the direct and stepped solutions and takes its operating point from a transient that settles the circuit from rest, which ends on the armed pixel. The sweep also fails if a recharge runs before its photon, so a false start can no longer pass as a short dead time. With the change, ss_cold gives a largest step of 3.51% and a smallest of 1.49% at every code, and all ten mismatch samples at tt run (largest step 2.89 to 3.16%, smallest 1.48 to 1.53%), from `signoff sim signoff/snipad.toml trim_sweep --corner ss_cold --samples 0` and `--corner tt --samples 10` on the schematic.

Later, to save the cost of a transient operating point at every code, each run settles the pixel this way once and starts Newton from the settled node voltages at every code, and a run that does not start on the armed pixel fails (doc/notes/cpu-time.md, item 8).
