# Whole loop with its logic

benches/whole_loop.py runs the pixel (extracted core, bias as a schematic) with rtl/snipad_trim.sv inside ngspice through d_cosim and Icarus, at 27 C and 1.8 V on each process corner. The 50 MHz clock comes through a kit buffer, OUT reaches the logic through its load buffer, and the logic's code and INJ reach the pixel through kit inverters. The prescaler is 16 loop cycles (PRESCALE_BITS = 4), so the search of five bit trials and the neighbour trial covers about 4 us.

## Icarus can not step back

ngspice evaluates event-driven models at trial time points and shortens its step afterwards, and the Icarus shim stops the run with "time reversal" when it is then called at an earlier time. Two runs stopped this way, both about 0.9 ns after the photon that follows the search: one with an 8-cycle prescaler at tt (at 2.171 us) and one with the 16-cycle prescaler at tt at a 100 ps step (at 4.051 us). The deck of both paused the transient on the photon (`stop when`) and resumed it to record the pixel's answer, and d_cosim loses step with ngspice's time after such a pause.

Fix: the run is never paused. The logic's testbench wrapper raises a finish output a few clock cycles after the photon, and the deck stops on it once, at the end. Every output change of the wrapper follows an input edge of the logic (the photon starts on a clock edge and ends on the pixel's OUT), so no output timed by the logic alone is pending when ngspice shortens a step. OUT also reaches the logic through a kit AND gate with INJ, since the logic needs the loop only while INJ is high. With these changes the run at tt passed (`signoff sim` from a scratch configuration, build/loop/run_tt), but the runs at ss_cold and ff_hot failed (build/loop/run_ss_cold, run_ff_hot, 36 CPU-minutes each on a loaded machine): six OUT pulses after the photon, where one is expected. The two changes do not fit together. The wrapper ends the photon on the loop input, and the AND gate holds that input low once INJ has fallen, so the photon stays high and re-triggers the pixel after every re-arm. At tt the photon ended after 0.2 ns for a reason not yet found. The photon must end on a clock edge instead (or the gate go, now that the run is never paused), and the row whole_loop stays in signoff/pending until the runs at the three corners pass. The search itself passed at every corner: the logic kept the code that its own counts selected (17 at tt, 27 at ss_cold, 7 at ff_hot) and INJ fell with fault low.

## Cost

A whole-loop run costs 17 CPU-minutes at tt and 21 at ss_cold with the 16-cycle prescaler (runs by hand with `signoff sim`, on a loaded machine). An 8-cycle prescaler was tried to halve it and was dropped: it stopped on the time reversal above, and a tick of 12% of the period leaves the search little to choose.

## The 256-cycle search

`make whole-loop-full` runs the search with the production prescaler (256 loop cycles a count) at the three process corners, about 70 us of simulated time a corner. A run at tt had not ended its first trial (about 16 us) after 36 CPU-minutes and was stopped, so the target has not been run to completion and its found codes are not recorded. At the rate of the short runs (about 4 us in 17 CPU-minutes) a corner costs about 5 CPU-hours. signoff/pending lists it.

## Step

At tt with a 100 ps step the short search measured 16 ticks for code 18 in its fourth trial, where the 200 ps run measured 15, and it found code 18 against 17. A tick is 6% of the period with this prescaler, and a period that lies near a tick boundary moves its count by one when its edges move by a few picoseconds, so the found code of the short search is not held to the halving test. The 100 ps run then stopped on the time reversal at its last photon, before the bench's checks ran, so the halving of this bench has not been run to its end.
