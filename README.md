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
             | ^ Q         | ^ INJ                         |                   |
            VSS |         VSS                              v                   |
                +-- quench gate <-- DET, PHASE     hold-off ramp, trip         |
                                                   comparator, Schmitt         |
            TRIM[4:0] --> trim DAC (ramp current, trip reference) | TRIP       |
            bias (beta multiplier, start-up) --> PBIAS, NBIAS      v           |
                                                   recharge phase latch, ------+
                                                   reset ramp, Schmitt
```

The distinctive part is the compensated hold-off. The ramp current is a number of unit current sources and the trip level is a number of the same units in a res_high_po reference, so the hold-off goes as Rref x Ch times a ratio of unit counts, and neither mobility nor VDD enters it. The reference also carries quarter units that the code removes, which cancels the part of the dead time that does not scale with the ramp current, so the trim law is close to a pure 1/(33 + k).

## Results

Every figure below comes from the schematic (no layout is drawn yet). The runs are `signoff run signoff/snipad.toml` (the whole sign-off, report in build/signoff/snipad/report.json) or `signoff sim signoff/snipad.toml BENCH`, as named.

| Row | Limit | Worst figure | Where | Status | Run |
|---|---|---|---|---|---|
| count, 40-photon train | 0 errors | 0 | every corner | met | signoff run, count bench |
| quench delay | at most 3 ns (stretch 1 ns at tt) | 0.667 ns (0.489 ns at tt) | ss_cold | met, stretch met | signoff run, quench bench |
| reset, 0 to 90% of VDD | at most 3 ns | 0.412 ns | ss_cold | met | signoff run, reset bench |
| dead time after trim | 15 to 25 ns (stretch 17.6 to 22.4 ns) | 18.85 to 21.82 ns | ss_cold, 70 C, 1.62 V | met, stretch met | signoff run, trim bench |
| dead time after trim, 10 samples a corner | 15 to 25 ns | 19.11 to 21.38 ns | ss_cold sample 6 | met | signoff run, trim bench |
| trim step | at most 4% | 4.109% | ff_hot | missed | signoff run, trim_sweep bench |
| trim step, 10 samples | at most 4% | 4.709% | tt sample 2 | missed | signoff run, trim_sweep bench |
| trim monotonic | step at least 0 | 0.023% | ff_hot | met | signoff run, trim_sweep bench |
| trim span | at least 30% | 30.34% | ss_cold | met | signoff run, trim_sweep bench |
| idle supply current | at most 40 uA at tt | 17.3 uA | tt | met | signoff run, idle bench |
| start-up | at most 2 us | 0.033 us | ss_cold | met | signoff sim signoff/snipad.toml startup |
| hazards (project row) | 0 errors | 0 | every corner | met | signoff run, hazards bench |
| quench release to re-arm (project row) | at most 1.6 ns | 1.413 ns | ss_cold | met | signoff run, hazards bench |
| recharge pulse (project row) | 0.6 to 1.5 ns | 0.766 to 1.188 ns | ff_hot, ss_cold | met | signoff run, hazards bench |
| quench clamp (project row) | at most 5 mV | 3.07 mV | ff_hot | met | signoff run, quench bench |
| model, logic and flow rows | | | | not built yet | |

The untrimmed dead time (code 11, single photon, trim_sweep bench of the last signoff run) is 20.64 ns at tt, 26.79 ns at ss_cold (1.30 times tt) and 15.32 ns at ff_hot (0.74 times tt). Codes 0 and 31 reach 35.45 and 18.66 ns at ss_cold and 20.81 and 10.47 ns at ff_hot, so 20 ns lies inside the reach at both ends. At code 11 and tt the hold-off drifts by -0.2% at 0 C and +1.9% at 70 C against 27 C, and by +4.7% at 1.62 V and -4.3% at 1.98 V against 1.8 V (`signoff sim signoff/snipad.toml reset --corner tt --at temp=0,70` and `--at vdd=1.62,1.98`, dead_time_ns 21.10, 21.14, 21.55, 22.14 and 20.23 ns). The supply term is over its 3% budget. Rows that are missed or not built stand in signoff/pending with their figures.

The CPU time of each bench is measured from the last whole run on an 8-core machine:

| Bench | Runs in a whole run | Time a run |
|---|---|---|
| count | 3 | about 2 min |
| quench, reset, idle, startup | 3 each | 5 to 30 s |
| hazards | 3 | about 2 min |
| trim | 42 | about 6.5 min |
| trim_sweep | 13 | about 4 min |

The times are the wall times of single-threaded runs in the last whole run, with eight runs sharing eight cores.

## Blocks

| Block | Source | Contents |
|---|---|---|
| bias | design/xschem/bias.sch | beta multiplier, K = 4, resistor of res_high_po and n+ diffusion, start-up, gate lines PBIAS and NBIAS |
| sense_quench | design/xschem/sense_quench.sch | Rq, MQ, MR, MINJ, sense inverter, quench and recharge gates, OUT buffer |
| trim_dac | design/xschem/trim_dac.sch | 33 base units and 31 trim units steered to the ramp or VSS, 31 quarter units steered to the trip reference or VSS |
| holdoff | design/xschem/holdoff.sch | run gate, ramp capacitor and discharge, 32-unit trip reference into res_high_po, comparator |
| reset_pulse | design/xschem/reset_pulse.sch | recharge phase latch, reset ramp |
| schmitt | design/xschem/schmitt.sch | six-transistor Schmitt trigger, used by both monostables |
| core | design/core.spice | sense_quench, trim_dac, holdoff, reset_pulse and two Schmitt triggers, the block to be drawn |
| snipad | design/snipad.spice | core and bias |
| snipad_trim | rtl/snipad_trim.sv | search state machine, loop prescaler, synchroniser, tick counter, watchdog |
| spad | benches/spad.spice | diode bench model, not part of the IP |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| SENSE | analog | diode cathode; the anode sits at minus the breakdown voltage |
| OUT | output | one pulse for each detection, high from detection to recharge |
| TRIM[4:0] | input | hold-off trim code, 0 gives the longest dead time, 11 is the untrimmed code |
| INJ | input | test injection, the loop free-runs while it is high |

## Operation

Armed, SENSE sits at VDD through Rq. A photon starts an avalanche of about 1 mA, SENSE falls and DET rises, and the quench gate turns MQ on. DET also starts the hold-off ramp, whose current is steered from the trim DAC into the ramp capacitor. When the ramp reaches the trip reference, the comparator and its Schmitt trigger raise TRIP, which sets the recharge phase latch. The phase discharges the hold-off ramp, releases MQ, then turns MR on, and starts the reset ramp. When the reset ramp trips, the latch clears, MR turns off and the pixel is armed again. If DET is still high at that point, MQ clamps the node again and the hold-off starts again, so the pixel can never stay clamped. With INJ high, MINJ pulls SENSE down after each re-arm and the loop free-runs.

## Trim

The search (rtl/snipad_trim.sv) runs with INJ high at 27 C and 1.8 V. An 8-bit prescaler clocked by OUT divides the loop by 256, its MSB is synchronised into the 50 MHz clock domain, and a 10-bit counter counts ticks between two of its rising edges. The code is set MSB first, keeping a bit while the count is at or above the target, and a sixth trial compares the result with the next code up and keeps the nearer. The target is 256 ticks plus the free-run offset (the free-run period less the single-photon dead time) in ticks. A watchdog raises fault when the loop stops. The trim bench runs this logic in Icarus against the 32 free-run periods that ngspice measures on the same process corner and mismatch sample, then measures the single-photon dead time with the found code at the corner's supply and temperature.

## Sign-off and tests

`signoff` is a tool that this project needs. It is installed on the project's machines and is not part of the repository. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stand in signoff/pending the run ends SIGNOFF OPEN, and CI prints that list.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, runs the count bench at tt and writes build/count_tt.png |
| `make test` | runs the pytest tests and `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Python packages in requirements.txt (numpy, pytest, matplotlib) and calls `make test`. The EDA tools (ngspice, xschem, Icarus Verilog, Yosys, signoff) come with the machine image, and the script fails when one is missing. A whole `signoff run` takes about 50 minutes on 8 cores, longer than the 30 minutes aimed at, because the trim bench sweeps all 32 codes in each of its 42 runs until the model carries the search.

The planted fault tests/faults/long_quench.patch draws MQ at ten times its length. It is entered twice, once on quench_delay (not caught, see doc/notes/quench-fault.md) and once on quench_clamp.

## Documents

- doc/design_review.rst: the findings of the design reviews, with their fixes and the runs that cover them
- doc/notes/: design failures met on the way, with their causes and fixes
- doc/count_tt.png: SENSE and OUT in the count bench at tt, schematic (generated by `make plots`)
