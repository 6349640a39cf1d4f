# False operating points in the trim sweep

The trim_sweep bench finds a new operating point at every code. At a few codes the solver, after gmin stepping, settles on a point where the hold-off loop sits half way: at ss_cold and code 24 GATEB was 0.79 V, the ramp 0.82 V, CMPB 0.80 V, TRIP 0.75 V and SENSE 2 mV. The loop from DET through the hold-off ramp, the trip comparator and the phase latch back to GATEB has no stable static state while DET is high, so a solution with every node at mid level exists, and the solver can land on it.

The transient resolves that state within 20 to 50 ns, but the currents of the resolving pixel pull PBIAS down by about 45 mV (0.389 to 0.344 V at ss_cold). The gate line carries about 5.7 pF of unit gates and the bias runs on about 1 uA, so PBIAS takes about 3 us to return, and the unit current of the whole sweep point is wrong by about 25%. In the sweep this showed up as one code 1.6 ns short at ss_cold, and as a bench stop in 3 of 10 mismatch samples at tt. In sample 1 a recharge fired just before the photon at code 22, so the re-arm measure took that edge, and the next code's run stopped before its own re-arm. Samples 6 and 7 stopped the same way at codes 24 and 16.

A normal hold-off moves PBIAS by only 1.5 mV (ss_cold, code 23, single photon). The fault belongs to the operating point and not to the circuit, but it must be removed before the sweep's figures can be trusted at every code, either by a start from a defined state in the benches or by a pixel whose static solution is unique.
