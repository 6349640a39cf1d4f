# snipad-aq datasheet

snipad-aq is the active-quench, active-reset front end of one single-photon avalanche diode pixel in SKY130, delivered as a hard macro for a fluorescence-lifetime sensor. The diode's cathode connects to SENSE and its anode sits off the macro at minus the breakdown voltage, so the excess bias equals VDD. Each detected photon gives one pulse on OUT, and the pixel stays dead for a trimmed 20 ns, over 1.62 to 1.98 V and 0 to 70 C.

The front end follows the mixed active-quench scheme. A res_high_po resistor holds SENSE at VDD while the pixel is armed. An avalanche pulls SENSE down, the sense inverter raises DET and OUT and fires the quench NMOS, which clamps SENSE to ground. A hold-off monostable and then a reset monostable time the dead time, and a PMOS recharge switch re-arms the diode. Both monostables are current-starved capacitor ramps into Schmitt triggers, fed by a self-biased beta multiplier with start-up. A 5-bit binary-weighted DAC trims the hold-off, and a test-injection transistor lets the loop free-run at its dead time, so that a search in logic can set the code against a 50 MHz clock.

## Block diagram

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

The hold-off ramp is charged by 64 base units plus k trim units, and the trip level is 40 fixed plus 31 - k reference units in a res_high_po reference, so the hold-off goes as Rref x Ch x (71 - k)/(64 + k). Neither mobility nor VDD enters that ratio.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| SENSE | analog | diode cathode |
| OUT | output | one pulse for each detection, high from detection to recharge |
| TRIM[4:0] | input | hold-off trim code, 0 gives the longest dead time, 13 is the untrimmed code |
| INJ | input | test injection, the loop free-runs while it is high |

The trim logic snipad_trim is delivered as synthesisable SystemVerilog (rtl/snipad_trim.sv) and is placed outside the macro. Its ports are listed in README.md.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Process | SKY130 tt, ss and ff, with resistors and capacitors at their high and low corners |
| Diode | breakdown 10.2 V, excess bias VDD, about 1 mA of avalanche current, 150 fF of diode and wiring capacitance (bench model, benches/spad.spice) |
| Trim clock | 50 MHz |

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

## Electrical characteristics

Every row of the specification and every row of the project's own, with its limit and its worst figure over the three corners (and over the supply and temperature ends or the 10 mismatch samples where marked). "Extracted" means the extracted core with the bias as a schematic. Every figure in the table comes from run H (see the end of this manual).

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| count, a 40-photon train with spacings of 5 to 80 ns | 0 photons miscounted | 0 | every corner | extracted |
| quench delay, avalanche onset until MQ reverses the diode's terminal current (understates the delay, see below the table) | at most 3 ns (stretch 1 ns at tt) | 0.890 ns (0.651 ns at tt) | ss_cold | extracted |
| reset, SENSE from 0 to 90% of VDD with 150 fF | at most 3 ns | 0.526 ns | ss_cold | extracted |
| dead time after trim, at the supply and temperature ends | 15 to 25 ns (stretch 17.6 to 22.4 ns) | 19.20 to 21.05 ns | ss_cold, 0 C, 1.62 V | extracted |
| dead time after trim, 10 mismatch samples a corner | 15 to 25 ns | 19.64 to 21.17 ns | ss_cold sample 2 | extracted |
| trim step before trim, largest | at most 4% of the dead time | 3.27% (3.30% over the samples at tt) | ss_cold | extracted |
| trim step before trim, smallest (monotonic) | at least 0 | 1.60% (1.54% over the samples at tt) | ss_cold | extracted |
| trim span on each side of the untrimmed dead time | at least 30% | 33.9% | ss_cold | extracted |
| supply current, armed and idle | at most 40 uA at tt | 32.00 uA | tt | extracted |
| start-up after the end of a 10 us supply ramp | at most 2 us | 0 | every corner | extracted |
| start-up after the end of a 0.2 us supply ramp (project row) | at most 2 us | 1.062 us | ss_cold | extracted |
| model period against the transistor free-run period, at codes that no parameter is fitted on | within 5% | 0.90% | ff_hot | model against extracted |
| search residual, found code's period from the target period (project row) | at most half a step plus one tick of the 256-cycle count | 0.494 steps of 0.681 | tt sample 1 | extracted |
| DAC bit weights (project row) | within 0.25 units of 1, 2, 4, 8 and 16 | 0.097 units | ff_hot | extracted |
| hazards, photons placed around the hold-off, re-arm and recharge (project row) | 0 errors | 0 | every corner | extracted |
| quench release to re-arm (project row) | at most 1.6 ns | 1.480 ns | ss_cold | extracted |
| recharge pulse (project row) | 0.6 to 1.5 ns | 0.801 to 1.275 ns | ff_hot, ss_cold | extracted |
| quench clamp in mid hold-off (project row) | at most 5 mV | 2.51 mV | ff_hot | extracted |
| charge step at the ramp's start (project row) | at most 2% of the trip level | 1.48% | ff_hot, 1.98 V | extracted |
| second photon 25 ns after the previous re-arm (project row) | within 1% of the isolated dead time | -0.35% | ff_hot | extracted |
| whole loop, pixel and search logic in one simulation with a 16-cycle prescaler (project row) | 0 errors | 0 | every corner | extracted and RTL |
| trim logic, self-checking bench and reset test | 0 failures, 0 unknown outputs | 0, 0 | | RTL |
| trim logic through the stock OpenROAD flow | no negative slack, no violation | setup 2.327 ns, hold 0.102 ns, 0 violations | slow and fast Liberty corners, 5% derate | routed logic |

The quench-delay row takes the diode's terminal current from its rise through 10 uA to its fall below 10 uA. That fall comes when MQ turns on and pulls the diode's 150 fF down, which reverses the terminal current while the avalanche still runs. The avalanche current itself falls below 10 uA later, so this figure understates the quench delay. On the avalanche current of the diode bench model the quench delay is 0.889 ns at tt, 1.107 ns at ss_cold and 0.788 ns at ff_hot (run probe, extracted), within the 3 ns limit and, at tt, within the 1 ns stretch by 0.11 ns.

At the crossings outside CI (benches/crossings.toml, doc/notes/crossings.md) the start-up takes at most 0.127 us after the 10 us ramp and 1.192 us after the 0.2 us ramp, on run H's tree.

## Dead time and trim

The hold-off goes as (71 - k)/(64 + k), so each code step takes 1.5 to 3.3% of the untrimmed dead time off, and each end of the code range reaches more than 30% from the untrimmed code. The figure below shows the single-photon dead time against code at the three corners (trim_sweep bench, extracted core, run H, drawn by benches/plot_dead_time.py as `make plots` does).

The untrimmed dead time (code 13, single photon) is 22.41 ns at tt, 28.33 ns at ss_cold and 17.99 ns at ff_hot, and spans 21.40 to 23.25 ns over the 10 mismatch samples at tt (trim_sweep bench, run H). Codes 0 and 31 reach 38.61 and 18.74 ns at ss_cold and 24.55 and 10.52 ns at ff_hot. The supply and temperature terms at code 13 were measured by hand before the hold-off repairs and were not run again.

![Dead time against code](dead_time_code.png)

## Trim procedure

The code is found once at test, at 27 C and 1.8 V, and held in the logic over supply and temperature.

1. INJ is raised, so the pixel free-runs at its dead time plus the injection latency.
2. The search logic (rtl/snipad_trim.sv) divides OUT by 256 and counts 50 MHz clock ticks over 256 loop cycles, after 256 cycles of settling, for each trial code.
3. Bits are set from the MSB, each kept while the count is at or above the target, and the nearer of the result and the next code up is kept. Five trials are needed, and a sixth only when no bit is kept.
4. INJ falls, and the code stays on TRIM[4:0].

A search takes about 2,800 loop cycles, about 57 us at a 20 ns period.

The target is 257 ticks, a constant of the design: 256 loop cycles of 20 ns plus the free-run offset at the untrimmed code, 0.10 ns at tt (22.534 ns free-running against 22.432 ns for one photon, `make target` on the extracted core). The offset fell from 0.26 ns when the comparator's tail left PBIAS, and the trimmed rows carry the spread that the constant leaves.

A 256-cycle count is off by up to one tick (78 ps of period) at either end, so the search keeps a code within half a step plus one tick of the target. Where two counts lie equally near, the longer code is kept.

The trim bench runs this search in Icarus against the transistor loop, each trial's period simulated at the code that the logic asks for and its phase against the clock drawn from a seed, and then simulates the single-photon dead time with the found code at the corner's supply and temperature. The found codes at 27 C and 1.8 V are 18 at tt, 26 at ss_cold and 9 at ff_hot, and 7 to 28 over the corners and samples (run H). A trial's period is taken on cycles 2 and 3 of a free run and runs 21 to 32 ps longer than the settled loop, 0.3 to 0.4 tick. The whole-loop bench runs the logic and the pixel together in ngspice with a 16-cycle prescaler, which CI can afford. With the production prescaler the whole loop counted code 16 over 256 settled cycles as 257, 318 and 201 ticks at tt, ss_cold and ff_hot, within one tick of the trim bench's 258, 318 and 201 (run trial). The whole 256-cycle search in one simulation needs about 6 CPU-hours a corner and has not been run to completion.

## Hold-off jitter

The hold-off jitter is an estimate from .noise, since ngspice's devices make no noise in a transient. The jitter bench holds the ramp at the comparator's static trip point and integrates the comparator's input-referred noise over its decision time, the ramp current's noise over the ramp time, and the kT/C of the ramp reset (doc/notes/holdoff-jitter.md).

| Corner | rms jitter of one hold-off | Low band, trip and ramp together | Trip, above | Ramp, above | Reset kT/C | Ramp slope | Ramp time |
|---|---|---|---|---|---|---|---|
| tt | 22.3 ps | 4.9 ps | 18.5 ps | 11.2 ps | 3.0 ps | 0.0323 V/ns | 17.9 ns |
| ss_cold | 24.2 ps | 4.9 ps | 19.7 ps | 12.8 ps | 3.0 ps | 0.0296 V/ns | 23.0 ns |
| ff_hot | 24.1 ps | 6.4 ps | 21.0 ps | 9.3 ps | 3.2 ps | 0.0356 V/ns | 13.0 ns |

The parts add in power. Below the top of the comparator's flat band (63 to 158 kHz) the trip and ramp noise are taken together, because the bias noise moves both and cancels in the hold-off (jitter bench at the untrimmed code, `signoff sim signoff/snipad.toml jitter --corner C` by hand, since `signoff run` leaves out a bench that no row uses). The jitter is about 0.1% of the dead time, far below a trim step.

The res_high_po resistors contribute 2 to 4% of the noise at the trip.

## Count loss and supply current against photon rate

The pixel is non-paralysable: a photon while it is dead is lost and changes nothing, so the counted rate follows m = n / (1 + n D). A photon in the recharge window (the last 0.90 ns before re-arm at tt) still avalanches the diode, and when the recharge switch turns off it gives its own OUT pulse 0.58 ns after the re-arm and starts a new hold-off. The pixel therefore loses slightly fewer photons than the plain law.

The mean supply current is I = I_idle + Q m, with I_idle the armed idle current and Q the charge that one detection draws above it. Most of Q flows during the hold-off ramp, whose comparator tail and unit currents run only while the pixel is dead.

| Photon rate | Count loss, model | Plain law | Mean supply current, model |
|---|---|---|---|
| 1 Mcps | 1.99% | 2.09% | 33.3 uA |
| 2 Mcps | 3.93% | 4.10% | 37.8 uA |
| 5 Mcps | 9.29% | 9.65% | 50.4 uA |
| 10 Mcps | 16.96% | 17.61% | 68.6 uA |
| 20 Mcps | 29.03% | 29.94% | 97.1 uA |
| 50 Mcps | 50.60% | 51.66% | 147.8 uA |
| 100 Mcps | 67.23% | 68.12% | 186.8 uA |

![Count loss and supply current against photon rate](count_rate.png)

The records come from the model with the model's dead time and the jitter estimate, 1,000,000 photons a rate from fixed seeds, so each loss is known to better than 0.06 points. Transistor trains at 10, 30 and 100 Mcps (40, 40 and 100 photons) agree with the model photon by photon, and their mean supply current lies within 0.1 uA of I_idle + Q m at their own counted rate. The records are model figures at tt only. They, the table, the plot, the recharge-window figures above and the parameters behind them (an idle current of 28.5 uA, a Q of 4.83 pC and a model dead time of 21.37 ns at the untrimmed code) come from run count-rate on the tree before the hold-off repairs (doc/notes/count-rate.md), and were not made again. Run H's macro draws 32.00 uA armed and idle and has a 22.41 ns untrimmed dead time at tt. The idle part of its mean supply current is therefore 3.47 uA above the table's at every rate. Q was not measured on run H's tree, so the table's mean supply current is not that of the present macro, and its loss columns belong to a 21.37 ns dead time; the plain law gives the loss for another dead time.

## Trip comparator and reference

The comparator's tail source runs on a bias line of its own (PT, set from NBIAS), so switching the tail no longer moves PBIAS and with it the reference current. Its tail is held at VSS while idle. One photon at the untrimmed code moves VREF by at most 1.7, 1.2 and 2.3 mV above its idle level at tt, ss_cold and ff_hot, about 0.2% to 0.5% of the trip level (scratch probe runs on the extraction, doc/notes/trip-reference-kick.md), and a photon 25 ns after the previous re-arm gets the dead time of an isolated photon within 0.35% (second_photon bench, extracted, run H).

The comparator decides 1.83, 2.82 and 1.17 ns after the ramp crosses VREF at tt, ss_cold and ff_hot on the extraction (0.80, 1.17 and 0.51 ns on the schematic), at the untrimmed code. That is over the 0.5 ns aimed at, and the figure stays open in signoff/pending (doc/notes/comparator-delay.md). The trim search runs on the loop, so the delay does not move the found code.

## Start-up

The bias loop runs on its own gate line, and an output branch at twice the bias current drives the unit gate on PBIAS, so the 5.6 pF there no longer slows the loop. A gate capacitor to VDD lifts the start-up node with a fast supply ramp, the injector into the loop lets go once the loop carries current, and a second injector slews PBIAS until the output line carries a fifth of its current. After a 10 us supply ramp the bias has settled within 1% before the ramp ends at every corner. After a 0.2 us ramp the bias is settled and the pixel armed within 1.062 us at ss_cold, 0.832 us at tt and 0.497 us at ff_hot (run H), and within 1.192 us at the worst crossing (ss_hot). A bias detector holds the recharge phase latch clear until PBIAS has moved away from VDD, so the recharge switch stays off while the bias starts (startup and startup_fast benches, doc/notes/bias-startup.md).

## Layout

The core (sense_quench, trim_dac, holdoff, reset_pulse and the two Schmitt triggers) is drawn by layout/core.tcl in Magic and covers 47,754 um2 (222.2 x 214.9 um) with 2,642 fF of wiring (run H). It passes DRC in both decks and LVS against its schematic (signoff/core.toml). The bias is not drawn yet and stays a schematic in every run.

![Drawn core](core_layout.png)

## Where the figures come from

Every row above is judged on the extracted core with the bias as a schematic, at the three corners, and where marked over the supply and temperature ends or 10 mismatch samples. The model figures (model agreement, the model's periods and trim steps, the count-loss records and the current against photon rate) come from model/deadtime.py and model/count_rate.py with parameters from block runs at the same corner. The hold-off jitter is an estimate from .noise.

| Run | What it is |
|---|---|
| H | `.ci/run` on a fresh clone of main (cb23e8b) with an empty HOME, alone on an 8-core machine (build/signoff/snipad/spec/table.md). Both configurations ended SIGNOFF PASS, with every row met. |
| G | the same on an earlier tree, before the hold-off repairs; the jitter estimate still comes from it |
| trial | `make whole-loop-trial`, the whole loop with the production prescaler through its first trial at tt, ss_cold and ff_hot (doc/notes/whole-loop.md) |
| count-rate | `make count-rate` at tt (build/count_rate) on the tree of run G, before the hold-off repairs, doc/notes/count-rate.md |
| probe | the quench bench's deck as `signoff sim signoff/snipad.toml quench --corner C` writes it at tt, ss_cold and ff_hot, run by hand in ngspice on the design of run H with the diode bench model's avalanche state and current saved; it gives the same terminal-current figures as run H, halving its step at tt moved the avalanche-current figure by 2.3 ps, its files were not kept and CI does not run it |
| target | `make target`, the free-run offset behind the search target |
