# Crossings

The three corners of the limits file pair a slow process with low supply, cold and high resistors and capacitors, and a fast process with the opposite. The specification's ranges also allow the crossings below, which benches/crossings.toml defines on top of the sign-off configuration. `make crossings` runs each block's shortest bench once at each of them on the schematic, outside CI, and holds every figure to the same rows.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 70 C | high |
| ss_cold_high | ss | 1.98 V | 0 C | high |
| ff_cold_low | ff | 1.62 V | 0 C | low |
| ff_hot_low | ff | 1.62 V | 70 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |

The benches were bias, quench, reset, ramp_start, startup and hazards at every crossing, and the trim (search at 27 C and 1.8 V, then the four supply and temperature ends) with the passives against the transistors. Every row was met. The worst figures:

| Row | Limit | Worst at the crossings | Where |
|---|---|---|---|
| quench delay | at most 3 ns | 0.666 ns | ss_passives_low |
| quench clamp | at most 5 mV | 3.21 mV | ss_passives_low |
| reset, 0 to 90% of VDD | at most 3 ns | 0.413 ns | ss_passives_low |
| ramp start step | at most 2% | 1.41% | ss_passives_low, 1.62 V |
| start-up | at most 2 us | 1.19 us | ss_hot |
| hazards | 0 errors | 0 | every crossing |
| quench release to re-arm | at most 1.6 ns | 1.460 ns | ff_passives_high |
| recharge pulse | 0.6 to 1.5 ns | 0.688 to 1.341 ns | ff_hot_low, ff_passives_high |
| dead time after trim | 15 to 25 ns | 19.45 to 21.13 ns | ss_passives_low, 70 C, 1.62 V |

The passives decide the untrimmed dead time more than the transistors do. With the passives low the slow process gives only 21.5 ns of free-run period at code 0, so the search stops at code 3, close to the long end of the reach. With them high the fast process gives 35.4 ns at code 0 and the search ends at code 25. The recharge pulse and the re-arm window follow the resistors and capacitors too, and ff_passives_high comes within 0.14 ns of the 1.6 ns window limit. The bias current runs from 0.76 uA (ff_passives_high) to 1.41 uA (ss_passives_low).

No block stopped working, so no crossing was added as a row. The figures come from the run of `make crossings` on the tree of the last whole sign-off run (build/crossings/).

## On the drawn core

After the fifth cut (doc/notes/layout-fifth-cut.md) `make crossings` was run again, now on the extracted core, outside CI (build/crossings/). Two runs at ff_hot_low (hazards and startup) first gave no value, because a second build of the layout ran at the same time and the GDS was missing when they started; they were run again alone with the same command line. One row is missed:

| Row | Limit | Worst at the crossings | Where |
|---|---|---|---|
| quench delay | at most 3 ns (stretch 1 ns) | 0.890 ns | ss_passives_low |
| quench clamp | at most 5 mV | 2.69 mV | ss_passives_low |
| reset, 0 to 90% of VDD | at most 3 ns | 0.525 ns | ss_passives_low |
| ramp start step | at most 2% | 1.55% | ss_passives_low, 1.62 V |
| start-up | at most 2 us | 2.001 us, missed | ff_passives_high |
| hazards | 0 errors | 0 | every crossing |
| quench release to re-arm | at most 1.6 ns | 1.315 ns | ss_hot |
| recharge pulse | 0.6 to 1.5 ns | 0.787 to 1.128 ns | ff_hot_low, ss_hot |
| dead time after trim | 15 to 25 ns (stretch 17.6 to 22.4 ns) | 18.04 to 21.59 ns | ff_passives_high 70 C 1.62 V, ss_passives_low 0 C 1.62 V |

Start-up misses by 1 ns at ff_passives_high, where the bias current is lowest (0.757 uA, bias bench). The slow end of the bias settling comes from the 448 fF of wiring on PBIAS (doc/notes/layout-fifth-cut.md, item 8), and the bias's own settling is slowest at the lowest current. It is not mended yet and stands in signoff/pending under the key crossings with its figure. The re-arm window, which came within 0.14 ns of its limit at ff_passives_high on the schematic, is 1.094 ns there on the extraction.

## With the output branch of the bias

After the bias gained its output branch (doc/notes/bias-startup.md), the startup bench and the new startup_fast bench (0.2 us ramp) were run at the six crossings on the extracted core, outside CI (`signoff sim benches/crossings.toml BENCH --corner ss_hot,ss_cold_high,ff_cold_low,ff_hot_low,ss_passives_low,ff_passives_high --samples 0`). The start-up row is met everywhere, and the entry in signoff/pending was removed.

| Row | Limit | Worst at the crossings | Where |
|---|---|---|---|
| start-up, 10 us ramp | at most 2 us | 0.055 us | ff_passives_high |
| start-up, 0.2 us ramp | at most 2 us | 0.970 us | ss_hot |

At ff_passives_high the startup bench gave 1.999 us with the old bias on the same build of the core, and startup_fast gave 5.469 us. `make crossings` now runs startup_fast beside the other benches.

## After the hold-off repairs

`make crossings` was run again on the extracted core of run H's tree (the repaired hold-off with 64 base units, the reset ramp of doc/notes/reset-ramp.md and the bias with its output branch), outside CI, five runs at a time (build/crossings/). Every row is met.

| Row | Limit | Worst at the crossings | Where |
|---|---|---|---|
| quench delay | at most 3 ns (stretch 1 ns) | 0.890 ns | ss_passives_low |
| quench clamp | at most 5 mV | 2.69 mV | ss_passives_low |
| reset, 0 to 90% of VDD | at most 3 ns | 0.526 ns | ss_passives_low |
| ramp start step | at most 2% | 1.48% | ff_passives_high, 1.98 V |
| start-up, 10 us ramp | at most 2 us | 0.127 us | ff_passives_high |
| start-up, 0.2 us ramp | at most 2 us | 1.192 us | ss_hot |
| hazards | 0 errors | 0 | every crossing |
| quench release to re-arm | at most 1.6 ns | 1.385 ns | ss_hot |
| recharge pulse | 0.6 to 1.5 ns | 0.787 to 1.255 ns | ff_hot_low, ss_cold_high |
| dead time after trim | 15 to 25 ns (stretch 17.6 to 22.4 ns) | 18.80 to 20.95 ns | ss_passives_low 0 C 1.98 V, ss_passives_low 0 C 1.62 V |
| search residual | ratio at most 1 | 0.722 | ss_passives_low |

A run on the tree with 72 base and 36 reference units, made just before, met every row too.
