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

The distinctive part is the compensated hold-off. The ramp current is a number of unit current sources and the trip level is a number of the same units in a res_high_po reference, so the hold-off goes as Rref x Ch times a ratio of unit counts, and neither mobility nor VDD enters it. The code adds units to the ramp (80 base units plus k) and takes units out of the reference (40 fixed units plus 31 - k), so the hold-off goes as (71 - k)/(80 + k). The falling trip level cancels the part of the dead time that does not scale with the ramp current, which flattens the law enough for a 4% step limit and a 30% span on each side.

## Results

Every figure below comes from the extracted core (Magic's extraction of the drawn core, wiring capacitance only) with the bias as a schematic, simulated by `signoff run signoff/snipad.toml` inside `.ci/run` on a fresh clone of the commit that set the Python benches' largest step to 200 ps (report in build/signoff/snipad/report.json), the last whole run of this tree, unless another command is named. signoff marks these rows "met on the schematic" because the bias in the same netlist is a schematic; the core in every run is the extraction.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| count, 40-photon train | 0 errors | 0 | every corner | met |
| quench delay | at most 3 ns (stretch 1 ns at tt) | 0.890 ns (0.650 ns at tt) | ss_cold | met, stretch met |
| reset, 0 to 90% of VDD | at most 3 ns | 0.527 ns | ss_cold | met |
| dead time after trim, supply and temperature ends | 15 to 25 ns (stretch 17.6 to 22.4 ns) | 18.30 to 21.00 ns | ss_cold, 70 C, 1.98 V | met, stretch met |
| dead time after trim, 10 samples a corner | 15 to 25 ns | 19.57 to 21.18 ns | ss_cold sample 7 | met |
| trim step | at most 4% | 3.29% | ff_hot | met |
| trim step, 10 samples at tt | at most 4% | 3.16% | tt sample 4 | met |
| trim monotonic | step at least 0 | 1.60% | ss_cold | met |
| trim monotonic, 10 samples at tt | step at least 0 | 1.68% | tt sample 2 | met |
| trim span | at least 30% on each side | 33.8% | ss_cold | met |
| idle supply current | at most 40 uA at tt | 28.5 uA | tt | met |
| start-up | at most 2 us | 1.81 us | ss_cold | met |
| hazards (project row) | 0 errors | 0 | every corner | met |
| quench release to re-arm (project row) | at most 1.6 ns | 1.377 ns | ss_cold | met |
| recharge pulse (project row) | 0.6 to 1.5 ns | 0.731 to 1.182 ns | ff_hot, ss_cold | met |
| quench clamp (project row) | at most 5 mV | 2.51 mV | ff_hot | met |
| ramp start step (project row) | at most 2% of the trip level | 1.12% | ff_hot, 1.62 V | met |
| model, logic and flow rows | | | | not built yet |

The untrimmed dead time (code 13, single photon, trim_sweep bench of the same run) is 21.37 ns at tt, 27.65 ns at ss_cold (1.29 times tt) and 15.97 ns at ff_hot (0.75 times tt). Codes 0 and 31 reach 37.01 and 18.31 ns at ss_cold and 22.18 and 8.61 ns at ff_hot, so 20 ns lies inside the reach at both ends. At code 13 and tt the dead time moves by +0.2% at 0 C and -2.0% at 70 C against 27 C, and by +4.2% at 1.62 V and -1.6% at 1.98 V against 1.8 V (`signoff sim signoff/snipad.toml reset --corner tt`, with `--at temp=0,70` and `--at vdd=1.62,1.98`, dead_time_ns 21.441, 20.961, 22.303 and 21.047 ns against 21.396 ns in the whole run). The found codes range from 3 to 28 over the corners and samples, and the free-run offset of the trim runs from 0.57 to 1.02 ns.

The schematic without the drawn wiring is faster: about 14 ns at tt for the same photon (a single-photon run of the schematic and the extraction side by side, outside the project's benches). Start-up keeps 0.19 us of margin here and misses by 1 ns at the crossing ff_passives_high outside CI (`make crossings`, doc/notes/crossings.md, listed in signoff/pending); the 448 fF of wiring on PBIAS slows the bias's settling (doc/notes/layout-fifth-cut.md).

A whole run does not yet hold within the 150 CPU-minutes that it may cost. `.ci/run` on a fresh clone of this tree took 168.6 CPU-minutes (user time) and 24.1 minutes on 8 cores. Earlier whole runs of the same benches at a 100 ps step took 134 CPU-minutes (`make signoff`), 154.7 and 201.8 CPU-minutes (`.ci/run`). The 200 ps step roughly halves the cost of a free-run loop in a run by hand at tt, but the CPU time of the same work moves by up to half between runs on this machine, so the whole runs do not show the cut: the deck benches, which the change did not touch, took about 1.8 times as long a run in the last `.ci/run` as in the 134-minute run (ramp_start about 47 s against 26 s). doc/notes/cpu-time.md keeps what was tried. Times a run below are wall times of each bench's run folder in the last `.ci/run`, with up to 8 runs at once.

| Bench | Runs in a whole run | Time a run |
|---|---|---|
| trim | 42 | about 100 s |
| trim_sweep | 13 | about 280 s |
| count | 3 | about 150 s |
| hazards | 3 | about 300 s |
| ramp_start | 6 | about 47 s |
| quench, reset, idle, startup | 1 to 3 each | 20 to 63 s |

A large part of the single-photon benches' time is ngspice's transient operating point, which every code's run computes again: about 2 to 5 s a code against a few seconds for its transient, in single runs by hand whose times are as noisy as the whole runs' (doc/notes/cpu-time.md).

Every timing bench resolves its edges: the configuration sets reltol=1e-4, and `make timestep` repeats each at half its largest step (doc/notes/timestep.md).

## Blocks

| Block | Source | Contents |
|---|---|---|
| bias | design/xschem/bias.sch | beta multiplier, K = 4, resistor of res_high_po and n+ diffusion, start-up, gate lines PBIAS and NBIAS |
| sense_quench | design/xschem/sense_quench.sch | Rq, MQ, MR, MINJ and its injection latch, sense inverter, quench and recharge gates, OUT buffer, DET buffer to the hold-off |
| trim_dac | design/xschem/trim_dac.sch | 80 base units on the line UB, 31 trim units whose group lines the code steers to UB or to a dump line UD, two low-threshold cascodes (UB into the ramp, UD into VSS) that hold every unit line still, 31 reference units steered to the trip reference or VSS |
| holdoff | design/xschem/holdoff.sch | run gate, ramp capacitor, discharge and hold switches with the hold delay, 40-unit trip reference into res_high_po, comparator with a low-threshold PMOS pair and a tail that flows only while the ramp runs |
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

The search (rtl/snipad_trim.sv) runs with INJ high at 27 C and 1.8 V. An 8-bit prescaler clocked by OUT divides the loop by 256, its MSB is synchronised into the 50 MHz clock domain, and a 10-bit counter counts ticks between two of its rising edges. The code is set MSB first, keeping a bit while the count is at or above the target, and a sixth trial compares the result with the next code up and keeps the nearer. A watchdog raises fault when the loop stops.

The target is an input of the logic, so one netlist serves every die. It is 265 ticks, that is 256 loop cycles of 20 ns plus the free-run offset (free-run period less single-photon dead time) of 0.71 ns, a constant of the design derived at tt on the extracted core by `make target` (0.715 ns). The offset varies from die to die, and the trimmed rows judge the spread that it leaves. On the schematic, before the core was drawn, the offset was 0.30 ns and the target 260 ticks; the extraction adds 0.41 ns to it.

The trim bench builds the search's table of 32 free-run periods from the DAC law in model/trim_law.py. It simulates the free-running loop at code 0 and at each single bit (codes 1, 2, 4, 8 and 16) on the same netlist and mismatch sample, and measures the period, the ramp slope and the trip level at each. Slopes and trip levels add up over the bits, and the rest of the period does not depend on the code:

P(k) = P(0) - V(0)/S(0) + V(k)/S(k)

The search then runs in Icarus on that table, and the single-photon dead time with the found code is simulated at the corner's supply and temperature.

## Layout

layout/core.tcl draws the core in Magic with the kit's device generators. It reads the devices, sizes and nets of each leaf from the netlisted schematic, draws each leaf as its own cell in rows that share wells and tap strips, and joins them with straight wires. The trim units form common-centroid arrays with a dummy at each end of every row. `make layout` writes build/layout/core.gds, and `make layout-png` renews doc/core_layout.png.

signoff/core.toml judges the drawn core alone (kind analog, same three corners). Its last run (`signoff run signoff/core.toml`, SIGNOFF PASS) gives zero DRC errors in both decks, an LVS match, an area of 46,609 um2 (208.9 x 223.1 um, far above the 3,600 um2 planned), 2,567 fF of wiring and the planted layout fault caught. Its row on the extracted core, the single-photon dead time at the untrimmed code (15.4 to 28.6 ns, where a 30% span still reaches 20 ns), is met: 21.40 ns at tt, 27.68 ns at ss_cold and 16.00 ns at ff_hot.

signoff/snipad.toml gives the core its layout key, so every bench simulates the extracted core (wiring capacitance, parasitics "c") with the bias as a schematic. The leaves carry no wire-load estimates, and the schematic alone is faster than the extraction (about 14 ns against 21.4 ns at tt). The benches probe the core's inner nets by their extracted names (xpix.xcore.xsense_rchb, xpix.xcore.xhold_hold), so they run on the extraction only. How the drawn core was brought to time like its design, net by net, is in doc/notes/layout-fifth-cut.md: the quiet nets stand between supply spines, the trim DAC steers at the source side of two shared cascodes so no group line rides the ramp, and the drivers are sized for their drawn wiring.

## Sign-off and tests

`signoff` is a tool that this project needs. It is installed on the project's machines and is not part of the repository. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stand in signoff/pending the run ends SIGNOFF OPEN, and CI prints that list.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, draws the core, runs the count bench at tt on its extraction and writes build/count_tt.png |
| `make test` | runs the pytest tests, draws the core and runs `signoff run` on every configuration in signoff/ |
| `make layout`, `make layout-png` | draws the core, renews doc/core_layout.png |
| `make target` | runs the trim bench at tt and prints the free-run offset behind the search target |
| `make timestep` | runs each timing bench at tt at its step and at half of it (doc/notes/timestep.md) |
| `make crossings` | runs each block's shortest bench at the crossings of benches/crossings.toml (doc/notes/crossings.md) |

`.ci/run` installs the Python packages in requirements.txt (numpy, pytest, matplotlib) and calls `make test`. The EDA tools (ngspice, xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout, signoff) come with the machine image, and the script fails when one is missing.

The planted fault tests/faults/long_quench.patch draws MQ at ten times its length; its build draws the core again from the patched schematic, so the extraction carries it. It is entered twice, on quench_delay and on quench_clamp, and both catch it on the extracted core (doc/notes/quench-fault.md). tests/faults/missing_contact.patch leaves the via under the MIM top plates out of the layout script and is caught by LVS in signoff/core.toml.

## Documents

- doc/design_review.rst: the findings of the design reviews, with their fixes and the runs that cover them
- doc/notes/: design failures met on the way, with their causes and fixes
- doc/count_tt.png: SENSE and OUT in the count bench at tt, extracted core (generated by `make plots`)
- doc/core_layout.png: the drawn core (generated by `make layout-png`)
