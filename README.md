# snipad-aq

snipad-aq is the active-quench, active-reset front end of one single-photon avalanche diode pixel in SKY130, a hard macro for a fluorescence-lifetime sensor. It follows the mixed active-quench scheme. A res_high_po resistor holds the diode cathode (SENSE) at VDD while the pixel is armed. An avalanche pulls SENSE down, a sense inverter fires the quench NMOS that clamps it to ground, a hold-off monostable and then a reset monostable time the dead time, and a PMOS recharge switch re-arms the diode. A 5-bit binary-weighted DAC trims the hold-off current, and a search in logic sets the code so that the pixel holds a 20 ns dead time over 1.62 to 1.98 V and 0 to 70 C.

```
            VDD                                      VDD
             |                                        |
           [Rq 300 kOhm]                        [MR recharge]<-- RCHB ---------+
             |                                        |                        |
SENSE o------+-------------+------------+-------------+                        |
             |             |            |                                      |
           [MQ quench]  [MINJ]    sense inverter --> DET --+--> OUT buffer     |
             | ^ Q         | ^ INJ latch                   |                   |
            VSS |         VSS                              v                   |
                +-- quench gate <-- DET, PHASE     hold-off ramp, trip         |
                                                   comparator, Schmitt         |
            TRIM[4:0] --> trim DAC (ramp current, trip reference) | TRIP       |
            bias (beta multiplier, start-up) --> PBIAS, NBIAS      v           |
                                                   recharge phase latch, ------+
                                                   reset ramp, Schmitt
```

The distinctive part is the compensated hold-off. The ramp current is a number of unit current sources and the trip level is a number of the same units in a res_high_po reference, so the hold-off goes as Rref x Ch times a ratio of unit counts, and neither mobility nor VDD enters it. The code adds units to the ramp (64 base units plus k) and takes units out of the reference (40 fixed units plus 31 - k), so the hold-off goes as (71 - k)/(64 + k). The falling trip level cancels the part of the dead time that does not scale with the ramp current, which flattens the law enough for a 4% step limit and a 30% span on each side.

## Results

Every figure below comes from the extracted core (Magic's extraction of the drawn core, wiring capacitance only) with the bias as a schematic. signoff marks these rows "met on the schematic" because the bias in the same netlist is a schematic; the core in every run is the extraction. Every figure comes from one whole run, except where the table or the text names another:

- H: `.ci/run` on a fresh clone of main (cb23e8b) with an empty HOME and CI=true, alone on an 8-core machine (build/signoff/snipad/spec/table.md and the run folders). Both configurations ended SIGNOFF PASS: 30 of 30 rows met and all four planted faults caught in signoff/snipad.toml, DRC, LVS, its row and its fault in signoff/core.toml.
- count-rate: `make count-rate` at tt on an earlier tree (run G's), not run again (doc/notes/count-rate.md).
- trial: `make whole-loop-trial` at the three process corners on run G's tree, not run again (doc/notes/whole-loop.md).
- probe: the quench bench's deck as `signoff sim signoff/snipad.toml quench --corner C` writes it at tt, ss_cold and ff_hot, run by hand in ngspice on the design of run H with the diode bench model's avalanche state and current saved. It gives the same terminal-current figures as run H, and halving its step at tt moved the avalanche-current figure by 2.3 ps. Its files were not kept, and CI does not run it.

| Row | Limit | Worst figure | Where | Source | Status | Run |
|---|---|---|---|---|---|---|
| count, 40-photon train | 0 errors | 0 | every corner | extracted | met | H |
| quench delay, avalanche onset until MQ reverses the diode's terminal current (understates the delay, see below) | at most 3 ns (stretch 1 ns at tt) | 0.890 ns (0.651 ns at tt) | ss_cold | extracted | met, stretch met, on this figure | H |
| reset, 0 to 90% of VDD | at most 3 ns | 0.526 ns | ss_cold | extracted | met | H |
| dead time after trim, supply and temperature ends | 15 to 25 ns (stretch 17.6 to 22.4 ns) | 19.20 to 21.05 ns | ss_cold, 0 C, 1.62 V | extracted | met, stretch met | H |
| dead time after trim, 10 samples a corner | 15 to 25 ns | 19.64 to 21.17 ns | ss_cold sample 2 | extracted | met | H |
| search residual (project row) | at most half a step plus one tick (ratio 1) | ratio 0.208 | tt, 0 C, 1.62 V | extracted | met | H |
| search residual, samples (project row) | at most half a step plus one tick (ratio 1) | 0.494 steps of 0.681 (ratio 0.725) | tt sample 1 | extracted | met | H |
| trim step | at most 4% | 3.27% | ss_cold | extracted | met | H |
| trim step, 10 samples at tt | at most 4% | 3.30% | tt sample 10 | extracted | met | H |
| trim monotonic | step at least 0 | 1.60% | ss_cold | extracted | met | H |
| trim monotonic, 10 samples at tt | step at least 0 | 1.54% | tt sample 2 | extracted | met | H |
| trim span | at least 30% on each side | 33.9% | ss_cold | extracted | met | H |
| idle supply current | at most 40 uA at tt | 32.00 uA | tt | extracted | met | H |
| start-up | at most 2 us | 0 (settled before the end of the ramp) | every corner | extracted | met | H |
| start-up after a 0.2 us ramp (project row) | at most 2 us | 1.062 us | ss_cold | extracted | met | H |
| model agreement, codes off the fit | at most 5% | 0.90% | ff_hot | model against extracted | met | H |
| DAC bit weights (project row) | within 0.25 units | 0.097 units | ff_hot | extracted | met | H |
| hazards (project row) | 0 errors | 0 | every corner | extracted | met | H |
| quench release to re-arm (project row) | at most 1.6 ns | 1.480 ns | ss_cold | extracted | met | H |
| recharge pulse (project row) | 0.6 to 1.5 ns | 0.801 to 1.275 ns | ff_hot, ss_cold | extracted | met | H |
| quench clamp (project row) | at most 5 mV | 2.51 mV | ff_hot | extracted | met | H |
| ramp start step (project row) | at most 2% of the trip level | 1.48% | ff_hot, 1.98 V | extracted | met | H |
| second photon 25 ns after re-arm (project row) | within 1% of the isolated dead time | -0.35% | ff_hot | extracted | met | H |
| logic bench | 0 failures | 0 | | RTL | met | H |
| logic reset | 0 unknown outputs | 0 | | RTL | met | H |
| flow setup slack | at least 0 | 2.327 ns | slow and fast Liberty corners | routed logic | met | H |
| flow hold slack | at least 0 | 0.102 ns | slow and fast Liberty corners | routed logic | met | H |
| flow route violations | 0 | 0 | | routed logic | met | H |
| whole loop, 16-cycle prescaler (project row) | 0 errors | 0 | every corner | extracted and RTL | met | H |
| first trial at 256 cycles, count against the trim bench's (record) | within one tick | 1 tick (257 against 258) | tt | extracted and RTL | met | trial |

The quench bench takes the diode's terminal current from its rise through 10 uA to its fall below 10 uA, and the rows quench_delay and quench_delay_stretch judge that figure. The terminal current falls there when MQ turns on and pulls the diode's 150 fF down, which reverses the terminal current while the avalanche still runs. The avalanche current itself falls below 10 uA later, so the figure understates the quench delay. Taken the same way on the avalanche current of the diode bench model (state x pot), the quench delay on the extracted core is 0.889 ns at tt, 1.107 ns at ss_cold and 0.788 ns at ff_hot (run probe), within the 3 ns limit and, at tt, within the 1 ns stretch by 0.11 ns.

Two figures of the project's own are not met and stand in signoff/pending: the comparator's delay after the crossing (1.83, 2.82 and 1.17 ns at tt, ss_cold and ff_hot at the untrimmed code, against 0.5 ns, scratch probe runs on this tree, doc/notes/comparator-delay.md) and the trial period's settling (doc/notes/trial-settling.md). The whole-loop trial and the count-rate records were not run again on this tree.

The hold-off jitter, an estimate from .noise, was 22.3, 24.2 and 24.1 ps at tt, ss_cold and ff_hot on run G's tree (`signoff sim signoff/snipad.toml jitter --corner C` by hand, since no row uses the jitter bench and `signoff run` leaves it out); it was not run again after the hold-off repairs. The count-rate run, on the tree before the hold-off repairs, gives the count loss and supply current against photon rate from the model, with transistor trains at 10, 30 and 100 Mcps that agree with the model photon by photon (doc/notes/count-rate.md and the datasheet).

The found codes at 27 C and 1.8 V are 18 at tt, 26 at ss_cold and 9 at ff_hot, and range from 7 to 28 over the corners and the samples (run H). The whole-loop runs with their 16-cycle prescaler found code 19 at tt, 28 at ss_cold and 10 at ff_hot, each the code that the logic's own counts selected, and each counted its photon after the search once (run H).

The untrimmed dead time (code 13, single photon, trim_sweep bench of run H) is 22.41 ns at tt, 28.33 ns at ss_cold (1.26 times tt) and 17.99 ns at ff_hot (0.80 times tt), and 21.40 to 23.25 ns over the 10 mismatch samples at tt. Codes 0 and 31 reach 38.61 and 18.74 ns at ss_cold and 24.55 and 10.52 ns at ff_hot, so 20 ns lies inside the reach at both ends. The supply and temperature terms at the untrimmed code were measured by hand on an earlier tree and were not run again.

A whole run may cost at most 200 CPU-minutes, so that two cores finish it within CI's 100 minutes. Run H took 21.7 minutes on 8 cores with nothing else on the machine, and 117.3 CPU-minutes of user time and 2.2 of system time. benches/cost.py printed this record of ngspice's own work in run H (`make cost`, analysis CPU, which includes each run's operating point):

| Bench | Runs | ngspice processes | Analysis CPU | Time points | Iterations |
|---|---|---|---|---|---|
| trim | 42 | 158 | 30.9 min | 194,587 | 795,060 |
| trim_sweep | 13 | 26 | 23.0 min | 197,869 | 680,900 |
| whole_loop | 3 | 6 | 21.0 min | 174,600 | 671,924 |
| count | 3 | 9 | 6.2 min | 45,794 | 148,477 |
| hazards | 3 | 9 | 5.8 min | 46,285 | 153,106 |
| second_photon | 3 | 3 | 4.8 min | 55,608 | 121,038 |
| model | 3 | 9 | 3.6 min | 25,610 | 96,256 |
| ramp_start | 6 | 6 | 3.1 min | 37,807 | 81,913 |
| reset | 3 | 3 | 2.1 min | 21,152 | 47,253 |
| quench | 3 | 3 | 1.4 min | 12,186 | 28,970 |
| startup | 3 | 3 | 1.4 min | 24,328 | 52,048 |
| startup_fast | 3 | 3 | 0.9 min | 12,951 | 29,480 |
| idle | 1 | 1 | 0.2 min | 3,018 | 7,190 |
| core_dead_time (signoff/core.toml) | 3 | 3 | 0.8 min | 10,247 | 26,037 |
| all | | 242 | 105.1 min | 862,042 | 2,939,652 |

Every timing bench resolves its edges: the configuration sets reltol=3e-4, the trim sweep keeps 1e-4 in its own deck, and `make timestep` repeats each at half its largest step (doc/notes/timestep.md). The search residual, taken from periods, moved by 0.036 at half the step at ff_hot sample 3, just inside a tenth of its margin.

## Blocks

| Block | Source | Contents |
|---|---|---|
| bias | design/xschem/bias.sch | beta multiplier, K = 4, resistor of res_high_po and n+ diffusion, start-up, output branch with slew injector on the gate line PBIAS, gate line NBIAS |
| sense_quench | design/xschem/sense_quench.sch | Rq, MQ, MR, MINJ and its injection latch, sense inverter, quench and recharge gates, OUT buffer, DET buffer to the hold-off |
| trim_dac | design/xschem/trim_dac.sch | 64 base units on the line UB, 31 trim units whose group lines the code steers to UB or to a dump line UD, two low-threshold cascodes (UB into the ramp, UD into VSS) that hold every unit line still, UB steered to the dump while idle, 31 reference units steered to the trip reference or VSS |
| holdoff | design/xschem/holdoff.sch | run gate, ramp capacitor, discharge and hold switches with the hold delay, 40-unit trip reference into res_high_po, comparator with a low-threshold PMOS pair and a tail that flows only while the ramp runs, on a tail line of its own from NBIAS and held at VSS while idle |
| reset_pulse | design/xschem/reset_pulse.sch | recharge phase latch, held clear by a bias detector until PBIAS runs, reset ramp |
| schmitt | design/xschem/schmitt.sch | six-transistor Schmitt trigger, used by both monostables |
| core | design/core.spice | sense_quench, trim_dac, holdoff, reset_pulse and two Schmitt triggers, drawn by layout/core.tcl |
| snipad | design/snipad.spice | core and bias |
| snipad_trim | rtl/snipad_trim.sv | search state machine, loop prescaler, synchroniser, tick counter, watchdog, target input |
| spad | benches/spad.spice | diode bench model, not part of the IP |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| SENSE | analog | diode cathode; the anode sits at minus the breakdown voltage |
| OUT | output | one pulse for each detection, high from detection to recharge |
| TRIM[4:0] | input | hold-off trim code, 0 gives the longest dead time, 13 is the untrimmed code (benches/untrimmed.spice) |
| INJ | input | test injection, the loop free-runs while it is high |

## Operation

Armed, SENSE sits at VDD through Rq. A photon starts an avalanche of about 1 mA, SENSE falls and DET rises, and the quench gate turns MQ on. DET also starts the hold-off. The trim DAC's steering follows the code alone, so the base units and the selected trim units feed the ramp through one cascode all the time, and no steering switch moves when the ramp starts. While the pixel is armed the discharge switch and a hold switch keep the ramp at VSS; when DET rises the discharge switch lets go first and the hold switch a few hundred picoseconds later and slowly, so the switch charge drains to VSS and the ramp starts clean. When the ramp reaches the trip reference, the comparator and its Schmitt trigger raise TRIP, which sets the recharge phase latch. The phase discharges the hold-off ramp, releases MQ, then turns MR on, and starts the reset ramp. When the reset ramp trips, the latch clears, MR turns off and the pixel is armed again. If DET is still high at that point, MQ clamps the node again and the hold-off starts again, so the pixel can never stay clamped.

With INJ high, an injection latch is set on each re-arm and drives MINJ, which pulls SENSE down, so the loop free-runs. The latch is set only on an armed pixel (MR off and DET low) and is cleared by the detection, so a release of INJ at any phase leaves the pixel armed within one more cycle and never strands SENSE half way. At power-up a bias detector holds the phase latch clear until PBIAS has moved away from VDD, so MR stays off while the bias starts.

## Trim

The search (rtl/snipad_trim.sv) runs with INJ high at 27 C and 1.8 V. An 8-bit prescaler clocked by OUT divides the loop by 256, its MSB is synchronised into the 50 MHz clock domain, and a 10-bit counter counts ticks between two of its rising edges. The code is set MSB first, keeping a bit while the count is at or above the target, and the nearer of the result and the next code up is kept. The next code up is the trial of the lowest dropped bit, so its count is already known, and a sixth trial runs only to count code 0 when no bit was kept. A watchdog raises fault when the loop stops.

The target is an input of the logic, so one netlist serves every die. It is 257 ticks, that is 256 loop cycles of 20 ns plus the free-run offset (free-run period less single-photon dead time at the untrimmed code) of 0.10 ns, a constant of the design (benches/search_target.py). `make target` derives it at tt on the extracted core: the loop runs 22.534 ns free at code 13 against 22.432 ns for one photon, an offset of 0.101 ns (offset bench at tt on the tree of run H). On the tree before the 64-unit base the same bench gave 0.304 ns at ss_cold and 0.106 ns at ff_hot against 0.136 ns at tt, and the trimmed rows judge the spread that the constant leaves. Before the repairs it was 0.26 ns (259 ticks), most of the difference being the slow recovery of VREF and of the comparator tail after each photon (doc/notes/trip-reference-kick.md). An earlier target of 265 ticks (0.71 ns) came from a period table that the DAC law built from the single-bit runs, and most of that offset was the law's own error (doc/design_review.rst, W1).

The trim bench searches the transistor loop itself. snipad_trim runs in Icarus (tb/trim_search_tb.sv) against a table of periods that starts empty. When the logic sets a code whose period the table lacks, the testbench stops and names it, the bench simulates the pixel free-running at that code on the same netlist and mismatch sample at 27 C and 1.8 V, and the search runs again from the start with the new period (benches/trim_search.py). A search simulates five codes, or six when it ends at code 0 or 1, one for each trial, and every count that a trial makes comes from the loop. The single-photon dead time with the found code is then simulated at the corner's supply and temperature.

A tester meets the loop at any phase against its clock, so tb/trim_search_tb.sv shifts the loop by a phase drawn from a seed for each trial. The seed follows the corner and the mismatch sample, not the supply or temperature, so every run of one die finds the same code.

The bench prints each trial's code and count, the found code's count and that of the neighbour that the search measured, preferably on the other side of the target, and the found code's distance from the target period (257 x 20 ns / 256 = 20.078 ns), taken from the simulated periods of the two codes in steps between them (search_residual_steps). The logic keeps the nearer of two counts, and a count of 256 cycles can be off by one tick at either end, so a correct search keeps a code within half a step plus one tick of the target (search_resolution_steps, about 0.67 steps). Rows of the project's own (search_residual and search_residual_mismatch) hold the residual as a share of that resolution (search_residual_ratio) at 1 at most, at every corner, supply and temperature end and mismatch sample. A residual taken from the counts themselves would be at most half a step by construction (doc/notes/search-residual.md).

Each trial's period is the mean of cycles 2 and 3 of a free run from the armed pixel, while the logic counts after 256 cycles. `make settling` records the difference at the found code: after the hold-off repairs the trial runs 71 ps short at ss_cold (code 26) and 101 ps short at ff_hot (code 9), 0.9 to 1.3 ticks, against the 5 ps aimed at, a drift of the ramp over the first ten cycles that comes with the new bias and whose cause has not been found (doc/notes/trial-settling.md, listed in signoff/pending).

An earlier DAC law, P(k) = P(0) - V(0)/S(0) + V(k)/S(k) with the ramp slope S and the trip level V added up over the bits, missed the loop by up to 0.62 ns at ss_cold, because it held the comparator's delay after the crossing constant while that delay follows the slope. The model of the next section carries that term.

## Model

model/deadtime.py gives the dead time D(k) and the free-run period P(k) at every code from the block quantities of one corner. One loop cycle is the sum of its stages: the hold release to the ramp's start, the ramp V(k)/S(k) to the trip level, the comparator's delay after the crossing, the Schmitt trigger, the phase latch, the recharge switch, the recharge pulse, and, in the free run, the injection to the next OUT edge. The slope S(k) and the trip level V(k) add up over the single bits, and the comparator's delay follows t_c = t_0 + a V + V_od / S, so the part of the period that the earlier law held constant now follows the code. D(k) takes the photon's detection (avalanche onset to OUT) in place of the injection.

The model bench (benches/model_bench.py, bench model) simulates free runs at the corner's supply and temperature at codes 0, 1, 2, 4, 8, 16 and 31, which give the model's parameters, at codes 3, 7, 11, 13, 21 and 27, on which no parameter is fitted, and one photon at the untrimmed code. Every stage is measured at the nodes of its block (benches/measure.py, loop_segments), none is typed in and no whole-pixel dead time is fitted. The bench prints error_pct, the largest distance of P(k) from the transistor free run over the codes that no parameter was fitted on (row model_agreement, at most 5%), and error_in_sample_pct over the fitted codes apart, since codes 0 and 16 are rebuilt from their own segments and code 31 lies inside the comparator's fit. It also prints the model's dead time beside the photon's, the model's trim steps, and the code that the search logic (in Icarus, benches/trim_search.py) finds on the model's periods. The comparator's law is fitted over the runs at the bit codes and at code 31, because its level term must not be taken beyond the levels it was fitted at (doc/notes/model-comparator-law.md).

The jitter bench (benches/jitter.py) estimates the rms jitter of one hold-off from small-signal noise analyses at the comparator's static trip point, with the ramp held by a bench source, since ngspice's devices make no noise in a transient. It prints holdoff_jitter_ps and its parts, and fails if the res_high_po resistors make no noise or any device's contribution is negative (doc/notes/holdoff-jitter.md). It is an estimate from .noise wherever it is quoted.

model/count_rate.py gives the count loss against photon rate: the non-paralysable law m = n / (1 + n D), and an event model with the hold-off jitter and the pixel's behaviour in its recharge window, where a photon still gives its own OUT pulse just after the re-arm and starts the hold-off again. `make count-rate` runs its long records from the model's dead time and the jitter estimate, and checks the event model photon by photon against transistor trains (doc/notes/count-rate.md).

The same runs judge the DAC's bit weights. Each bit's increment of ramp slope and decrement of trip level, in units of the mean unit of all five bits, must lie within a quarter of a unit of its nominal count of 1, 2, 4, 8 or 16 (bit_error_units, row dac_bit_weights, a row of the project's own). A group drawn one unit short leaves every step row within its band, since the step at that bit falls only to about 0.64 of its size, but moves its bit by half a unit.

## Layout

layout/core.tcl draws the core in Magic with the kit's device generators. It reads the devices, sizes and nets of each leaf from the netlisted schematic, draws each leaf as its own cell in rows that share wells and tap strips, and joins them with straight wires. The trim units form common-centroid arrays with a dummy at each end of every row. `make layout` writes build/layout/core.gds, and `make layout-png` renews doc/core_layout.png.

signoff/core.toml judges the drawn core alone (kind analog, same three corners). Its run in run H (SIGNOFF PASS) gives zero DRC errors in both decks, an LVS match, an area of 47,754 um2 (222.2 x 214.9 um, far above the 3,600 um2 planned), 2,642 fF of wiring (sum of the extracted capacitors) and the planted layout fault caught. Its row on the extracted core, the single-photon dead time at the untrimmed code (15.4 to 28.6 ns, where a 30% span still reaches 20 ns), is met: 22.45 ns at tt, 28.36 ns at ss_cold and 18.02 ns at ff_hot.

signoff/snipad.toml gives the core its layout key, so every bench simulates the extracted core (wiring capacitance, parasitics "c") with the bias as a schematic. The leaves carry no wire-load estimates, and the schematic alone is faster than the extraction. `make schematic-extraction` prints the single-photon dead time at the untrimmed code on both: 18.58 ns on the schematic against 22.45 ns extracted at tt, 23.12 against 28.36 ns at ss_cold and 14.89 against 18.02 ns at ff_hot, 21% to 23% longer extracted (doc/notes/schematic-extraction.md). The schematic alone reaches 20 ns at every corner (code 0 gives 20.85 ns at ff_hot on the schematic, and code 31 gives 18.77 ns at ss_cold on the extraction). The recharge pulse rests on a 134 fF reset ramp capacitor and meets its row on both, 0.65 to 1.08 ns on the schematic and 0.81 to 1.28 ns extracted (hazards bench, doc/notes/reset-ramp.md). The benches probe the core by names that the schematic and the extraction share: the recharge gate RCHB and the quench gate Q are ports of sense_quench and nets of the core, so the benches that probe them also run with `--schematic` (hazards, reset, quench and core_dead_time were run so at the three corners). ramp_start still probes the hold-off's inner HOLD by its extracted name (xpix.xcore.xhold_hold). How the drawn core was brought to time like its design, net by net, is in doc/notes/layout-fifth-cut.md: the quiet nets stand between supply spines, the trim DAC steers at the source side of two shared cascodes so no group line rides the ramp, and the drivers are sized for their drawn wiring.

## Sign-off and tests

`signoff` is a tool that this project needs. It is installed on the project's machines and is not part of the repository. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

The verdict covers what the two configurations hold: every row at the corners tt, ss_cold and ff_hot, with the supply and temperature ends and the mismatch samples that each row names, the planted faults, and, in signoff/core.toml, DRC and LVS of the drawn core. A failed item whose key stands in signoff/pending (CONFIG:CHECK:ITEM) turns the verdict into SIGNOFF OPEN. The other rows of that list carry a key without a colon. They name work that no configuration runs, such as the crossings of `make crossings` outside the three corners, and they leave the verdict as it is, so a SIGNOFF PASS says nothing about them. CI prints the list before it runs.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, draws the core, runs the count bench at tt on its extraction and writes build/count_tt.png |
| `make test` | runs the pytest tests, draws the core and runs `signoff run` on every configuration in signoff/ |
| `make layout`, `make layout-png` | draws the core, renews doc/core_layout.png |
| `make target` | runs the free-run offset bench (benches/target.toml) at the three corners and prints the offset at tt behind the search target |
| `make timestep` | runs each timing bench at tt at its step and at half of it, and the trim sweep at ff_hot and over mismatch samples 1 to 4 at tt (doc/notes/timestep.md) |
| `make settling` | runs 48 free-running cycles at the found code at ss_cold and ff_hot beside the trim bench's trial (benches/settling.toml, doc/notes/trial-settling.md) |
| `make crossings` | runs each block's shortest bench at the crossings of benches/crossings.toml (doc/notes/crossings.md) |
| `make whole-loop-full` | runs the whole loop with the production prescaler through the whole search at the three process corners, several CPU-hours a corner |
| `make whole-loop-trial` | runs the whole loop with the production prescaler through its first trial (code 16) at the three process corners (doc/notes/whole-loop.md) |
| `make flow` | runs snipad_trim through the stock OpenROAD flow in build/flow/orfs |
| `make count-rate` | runs the count-rate bench at tt (benches/count_rate.toml): block figures, transistor photon trains against the event model, and the model's long records of count loss and supply current against photon rate (doc/notes/count-rate.md) |
| `make schematic-extraction` | runs the core dead-time bench at the three process corners on the schematic and on the extraction and prints the two side by side with their ratio (doc/notes/schematic-extraction.md) |
| `make cost` | prints, bench by bench, ngspice's analysis CPU time, time points and iterations of the last whole run (benches/cost.py) |

`.ci/run` installs the Python packages in requirements.txt (numpy, pytest, matplotlib) and calls `make test`. The EDA tools (ngspice, xschem, Icarus Verilog, Yosys, OpenROAD and its flow under $FLOW_HOME, Magic, Netgen, KLayout, signoff) come with the machine image, and the script fails when one is missing.

The planted fault tests/faults/long_quench.patch draws MQ at ten times its length; its build draws the core again from the patched schematic, so the extraction carries it. It is entered twice, on quench_delay and on quench_clamp, and both catch it on the extracted core (doc/notes/quench-fault.md). tests/faults/missing_contact.patch leaves the via under the MIM top plates out of the layout script and is caught by LVS in signoff/core.toml.

tests/faults/search_reversed.patch reverses the search's comparison (a bit kept while the count is below the target) and is caught by logic_bench.

tests/faults/dac_bit.patch draws the trim DAC's 16-unit ramp group with 15 units, in the schematic and so in the layout that `make layout` draws from it, and is caught by dac_bit_weights on the extraction. At tt its bit 4 came out 0.468 units from its count (`signoff sim` of the model bench on a patched copy of the tree, build/mexp/fault_tt), against 0.037 units for the product.

## Trim logic

rtl/snipad_trim.sv is synthesisable SystemVerilog with the target as an input port and the prescaler length as a parameter (PRESCALE_BITS, 8 in production).

| Port | Direction | Description |
|---|---|---|
| clk | input | 50 MHz |
| rst_n | input | asserted asynchronously, released through a two-stage synchroniser |
| start | input | a rising edge starts a search, ignored while busy |
| loop | input | the pixel's OUT, asynchronous, clocks the prescaler |
| target[9:0] | input | ticks over 2^PRESCALE_BITS loop cycles, 257 in production |
| trim[4:0] | output | the code, held after the search |
| inj | output | the pixel's INJ, high during the search |
| busy, done | output | search running, search ended |
| fault | output | the loop stopped during the search (with done) |

The logic bench (benches/logic.py) runs two Icarus testbenches. tb/snipad_trim_tb.sv builds period tables from the DAC law for several mismatch samples at each corner, and tables made to be hard (the best code at either end, a target beyond reach, two codes equally near, a loop that stops before or during the search, a start while busy, a reset in mid-search). It checks each found code against the nearest code taken directly from the table, either of two codes being accepted where their distances differ by less than two ticks, and prints the failed checks. In the product OUT drives the loop input directly, so photons keep clocking the prescaler after a search. After a found code, a search that ended at either end of the range and one that ended on a watchdog fault, the testbench drives ten loop patterns of 4,096 pulses (periods from 3 to 300 ns, edges on and 1 ps either side of a clk edge, and a seeded random train) and checks on every clk cycle that trim, done, busy, inj and fault hold. tb/snipad_trim_reset_tb.sv starts from unknown state and inputs and counts unknown output bits while reset is held, after its release and after a reset in mid-search.

The flow script (flow/run_flow.sh with flow/config.mk and flow/constraint.sdc) places and routes snipad_trim on sky130hd with the stock OpenROAD flow. clk is constrained at 20 ns and loop at 10 ns, with the two clocks asynchronous to each other (the prescaler's MSB enters the clk domain through a three-stage synchroniser). The flow repairs and reports timing at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5% derate on cells and nets, and the flow bench (benches/flow.py) prints the worst setup and hold slack over both corners and the violations left after detailed routing.

## Whole loop

benches/whole_loop.py runs the pixel with snipad_trim inside ngspice (d_cosim with Icarus) at 27 C and 1.8 V on each process corner: the 50 MHz clock through a kit buffer, OUT through its load buffer and a kit AND gate with INJ into the logic's loop input, and the code and INJ through kit inverters into the pixel. The logic is compiled with a 16-cycle prescaler to fit CI, so a tick is about 6% of the period and the found code need not match the trim bench's. The bench logs every trial's code and count, recomputes from those counts the code that the search rule selects, and passes when the logic keeps that code, INJ falls with fault low, and a photon five clock cycles after the search gives exactly one OUT pulse (row whole_loop). The photon starts on a rising clock edge and ends on the next falling one, while the pixel is still in its hold-off. The transient ends on a finish output of the testbench wrapper and is never paused, because d_cosim loses step with ngspice after a resume. `make whole-loop-full` runs the production prescaler of 256 cycles through the whole search. It has not been run to completion, because a corner needs about a million time points, about 6 CPU-hours in one ngspice thread. `make whole-loop-trial` runs the same loop through its first trial alone (code 16, 256 cycles settled and 256 counted), which takes 21 to 24 CPU-minutes a corner, and its count checks the trim bench's count on the real loop: 257 against 258 ticks at tt, 318 against 318 at ss_cold and 201 against 201 at ff_hot (doc/notes/whole-loop.md). The full search is carried by the trim bench and the model.

## Documents

- doc/design_review.rst: the findings of the design reviews, with their fixes and the runs that cover them
- doc/notes/: design failures met on the way, with their causes and fixes (the whole loop in doc/notes/whole-loop.md, the step checks in doc/notes/timestep.md)
- doc/count_tt.png: SENSE and OUT in the count bench at tt, extracted core (generated by `make plots`)
- doc/core_layout.png: the drawn core (generated by `make layout-png`)
- doc/datasheet.md: the reference manual of the macro
- doc/notes/count-rate.md: count loss and supply current against photon rate, transistor trains and the model's long records
- doc/notes/holdoff-jitter.md: the hold-off jitter, an estimate from .noise
