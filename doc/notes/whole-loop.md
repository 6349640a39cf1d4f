# Whole loop with its logic

benches/whole_loop.py runs the pixel (extracted core, bias as a schematic) with rtl/snipad_trim.sv inside ngspice through d_cosim and Icarus, at 27 C and 1.8 V on each process corner. The 50 MHz clock comes through a kit buffer, OUT reaches the logic through its load buffer, and the logic's code and INJ reach the pixel through kit inverters. The prescaler is 16 loop cycles (PRESCALE_BITS = 4), so the search of five bit trials covers about 3.5 us.

## Icarus can not step back

ngspice evaluates event-driven models at trial time points and shortens its step afterwards, and the Icarus shim stops the run with "time reversal" when it is then called at an earlier time. Two runs stopped this way, both about 0.9 ns after the photon that follows the search: one with an 8-cycle prescaler at tt (at 2.171 us) and one with the 16-cycle prescaler at tt at a 100 ps step (at 4.051 us). The deck of both paused the transient on the photon (`stop when`) and resumed it to record the pixel's answer, and d_cosim loses step with ngspice's time after such a pause.

Fix: the run is never paused. The logic's testbench wrapper raises a finish output a few clock cycles after the photon, and the deck stops on it once, at the end. Every output change of the wrapper follows an input edge of the logic, so no output timed by the logic alone is pending when ngspice shortens a step. OUT reaches the logic through a kit AND gate with INJ, since the logic needs the loop only while INJ is high.

## The photon after the search

The wrapper first ended its photon on the loop input. With the AND gate that input stays low once INJ has fallen, so at ss_cold and ff_hot the photon stayed high and fired the pixel again after every re-arm: six OUT pulses where one is expected (loop_errors 1, build/loop/run_ss_cold and run_ff_hot). At tt the photon happened to end after 0.2 ns.

Fix: the photon starts on a rising clock edge and ends on the next falling one, 10 ns later, while the pixel is quenched and still in its hold-off. With the logic of that time (six trials) all three corners passed (build/loop/fix_*), and with the present logic, whose search ends after five trials unless it ends at code 0, they passed again (`signoff sim signoff/snipad.toml whole_loop --corner C -j 1`, build/loop/five_*):

| Corner | Trials (code, ticks) | Kept code | Search | Time points | Analysis CPU |
|---|---|---|---|---|---|
| tt | 16 16, 24 13, 20 15, 18 15, 17 16 | 17 | 3.20 us | 55973 | 1428 s |
| ss_cold | 16 20, 24 17, 28 15, 26 16, 27 16 | 27 | 3.54 us | 59019 | 1421 s |
| ff_hot | 16 12, 8 15, 4 17, 6 16, 7 16 | 7 | 3.18 us | 54560 | 1390 s |

Each run counted one OUT pulse for the photon, kept the code that its own counts select, and released INJ with fault low. The six-trial runs took 64318 to 68933 time points.

## Cost

A whole-loop run costs about 24 CPU-minutes of analysis at each corner with the five-trial search (table above, four runs side by side on 8 cores), against 27 to 29 with six trials. An 8-cycle prescaler was tried to halve it and was dropped: it stopped on the time reversal above, and a tick of 12% of the period leaves the search little to choose.

## The 256-cycle search

`make whole-loop-full` runs the search with the production prescaler (256 loop cycles a count) at the three process corners. A trial then settles and counts for 512 loop cycles, so the search covers about 2,800 loop cycles, or 57 us. The short runs above simulate about 17 time points a nanosecond at 20 to 26 ms a time point, so a corner needs about a million time points and 5 to 7 CPU-hours in one ngspice thread, longer than a working session on this machine allows. A run at tt (six-trial logic) had not ended its first trial (about 16 us) after 36 CPU-minutes and was stopped.

The target runs from benches/whole_loop_full.toml, which stretches the bench's time limit twelvefold. It was run at the three corners side by side (five-trial logic, reltol 1e-4, beside other simulations) and stopped after 69 minutes, 60.6 CPU-minutes a corner. By then ff_hot had counted 201 ticks for code 16 in its first trial, which ended at 10.245 us, and tt and ss_cold had not ended theirs. At about 10 us of the search an hour, a corner needs about 6 CPU-hours. The target has not been run to completion and its found codes are not recorded. The full search is carried by the trim bench, whose counts the first trial below checks on the whole loop, and by the model.

## The first trial at 256 cycles

`make whole-loop-trial` runs the whole loop with the production prescaler through its first trial alone: the logic starts the search, aligns, settles 256 loop cycles and counts ticks over 256 more at code 16, and the wrapper ends the record on that trial's clock edge (parameter TRIALS of tb/snipad_trim_cosim.sv, `--at trials=1`). The bench checks that the trial measured code 16 and prints its count and the mean OUT period over the counted cycles. Its count is held against the count that the trim bench's search made for code 16 at the same corner (`signoff sim signoff/snipad.toml trim --corner C --samples 0`, build/y5_trim_C, and build/y1_trim_ff_hot), both at 27 C and 1.8 V on the extracted core with the bias as a schematic.

| Corner | Whole loop, count | Whole loop, counted period | Trim bench, count | Trim bench, trial period | Count difference | Analysis CPU | Time points |
|---|---|---|---|---|---|---|---|
| tt | 257 | 20.1436 ns (257.84 ticks) | 258 | 20.165 ns (258.11 ticks) | 1 tick | 1429 s | 207,857 |
| ss_cold | 318 | 24.8363 ns (317.91 ticks) | 318 | 24.867 ns (318.30 ticks) | 0 | 1352 s | 229,176 |
| ff_hot | 201 | 15.6927 ns (200.87 ticks) | 201 | 15.714 ns (201.14 ticks) | 0 | 1242 s | 182,745 |

The counts agree within one tick at every corner. The trim bench's trial period runs 21 ps longer than the settled whole loop at tt and ff_hot and 31 ps longer at ss_cold, because it is taken on cycles 2 and 3 of a free run (doc/notes/trial-settling.md), and the rest of each difference is where the counted window falls against the clock. The runs took 21 to 24 minutes of analysis a corner, three side by side, and the ss_cold run below alone (build/whole_loop_trial and build/whole_loop_trial_ss_cold).

The first run at ss_cold ended its trial (318 ticks logged at 16.085 us), and then the bench failed on its record: wrdata wrote its times with 9 digits, and after 10 us two points 10 fs apart were printed at the same time, which the edge measurement refuses. The deck now sets numdgt=12, and ss_cold was run again alone, with the same 229,176 time points.

## Step

At tt with a 100 ps step the search measured 16 ticks for code 18 in its fourth trial, where the 200 ps run measured 15, and it kept code 18 against 17 (build/loop/five_tt_100p, loop_errors 0, 69568 time points). A tick is 6% of the period with this prescaler, and a period that lies near a tick boundary moves its count by one when its edges move by a few picoseconds, so the found code of the short search is not held to the halving test. The row's figure, loop_errors, was 0 at both steps.

## A run folder with capitals

A whole run from a clone under /tmp/ciE ran every whole-loop corner for 30 minutes with no trial logged. ngspice folds the netlist to lower case, the strings of d_cosim's sim_args too, so Icarus was asked for /tmp/cie/.../whole_loop.vvp, printed "Unable to open input file", and the pixel ran with no logic until the bench was stopped. Earlier whole runs had lower-case paths. The deck now names the image from the run folder, where ngspice runs, and the bench fails before the simulation if the image lies elsewhere or its name holds capitals. A run under /tmp/WLT/Run logged its first trial start within two minutes.

## Time reversal at reltol 3e-4

This stays a listed case of the simulator. In run F (`.ci/run` on d1ee92c) the whole-loop runs at tt and ss_cold stopped at 3.455 us, near the photon after the search, with "time reversal (3.455131e-06->3.45512588e-06) in Icarus Shim VPI", and ff_hot passed (code 7, loop_errors 0). The configuration's tolerance had been relaxed from 1e-4 to 3e-4 for that run. At the looser tolerance ngspice rejects more trial points after an avalanche, and a rejected point that lies after an event of the logic sends the shim back in time, which Icarus can not follow. The whole-loop deck keeps reltol=1e-4, the setting under which run D passed at every corner, and the cause is not removed: a deck that relaxes it again can stop the same way. Runs by hand at tt and ss_cold with the change (`signoff sim signoff/snipad.toml whole_loop --corner C -j 1`, build/wl_fix_C) passed: loop_errors 0, kept codes 17 at tt and 27 at ss_cold, as in run D.

## Photons after the search

The fixture's AND gate keeps OUT from the logic once INJ falls, so the whole loop never drives the product's direct OUT-to-loop connection after a search. The logic bench covers that connection instead: after a search that found a code, one that ended at code 0, one at code 31 and one that ended on a watchdog fault, tb/snipad_trim_tb.sv drives the loop input with ten patterns of 4,096 pulses each (periods of 3, 7.3, 20, 20.011, 40, 137.7 and 300 ns, edges 1 ps before, on and 1 ps after a clk edge, and a seeded random train) and checks on every clk cycle that trim, done, busy, inj and fault hold their values at done. Each pattern must also show at least 15 prescaler edges in the clk domain, so a pattern that never reaches the sequencer fails. All 40 cases passed (`signoff sim signoff/snipad.toml logic`, failures 0). Three altered copies of the logic outside the tree (a prescaler edge after done stepping the sequencer, raising inj, or flipping trim[0]) passed the earlier testbench and failed 40, 49 and 40 of the new cases.
