# Wire load on the hold-off ramp

The first drawing of the core passed DRC and LVS, but its single-photon dead time at the untrimmed code was far longer than the schematic's. Every device had its own guard ring, so the trim unit array was about 100 um wide and 8 rows high, and the drain line of each code group ran along every row. Each group that the code steers to the ramp carries its line with it, so at code 11 the ramp saw about 540 fF of wiring against its capacitor, and the dead time scales with the total ramp capacitance.

## Second cut

Devices are now drawn without guard rings, in rows that share one well and one tap row. The ramp units stand two to a row, between dummies, at a row pitch of 1.45 um, in two halves mirrored about the row of steering switches. Every group takes whole mirrored row pairs from the centre outwards, smallest first, and leftover units fill mixed rows at the centre, so the groups are common-centroid about the switch row. Each group has one metal3 line over its drain column, the same in both halves, that runs from its farthest row straight down (or up) to its switch pair. The base units (W = 3.36 um) get halves of their own beside the trim units. The RAMP track leaves the switch row at the leaf's edge, and the hold-off is raised so that its ramp row meets it with a straight wire across the 2 um gap.

Extracted wiring capacitance at the first two cuts (`signoff extract signoff/core.toml core`, sum of the wiring capacitors on each net in build/extracted/core.spice):

| Net | First cut | Second cut |
|---|---|---|
| RAMP | 138 fF | 35.8 fF |
| DB | 148 fF | 31.5 fF |
| D0 | | 5.3 fF |
| D1 | | 8.8 fF |
| D2 | | 9.2 fF |
| D3 | | 12.0 fF |
| D4 | | 12.9 fF |
| RAMP and the groups steered at code 11 (DB, D0, D1, D3) | about 540 fF | 93 fF |

About 30 fF of the RAMP figure is a capacitance to VSS that has not been located yet.

## Dead time of the second cut

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 20.13 ns | 38.8 ns |
| ss_cold | 24.81 ns | 50.6 ns |
| ff_hot | 16.35 ns | 31.4 ns |

The schematic figures and the extracted ff_hot figure come from `signoff sim signoff/core.toml core_dead_time --corner C` (with `--schematic` for the schematic). The extracted tt and ss_cold dead times lie beyond the bench's 135 ns record, so they were taken with the record temporarily extended to 400 ns.

The ramp load is no longer what sets the extracted dead time. In an earlier state of this cut (42.7 ns extracted at tt), the hold signal of the trim DAC (HOLD, which keeps RAMP at VSS until the run gate settles) was still at 1.68 V 10 ns after the photon, against 0.3 mV 2 ns after it on the schematic, and RAMP had reached 0.12 V at 15 ns against 0.46 V. The delay chain GRB, HA, HC and HOLD is built from small inverters (L = 0.5 to 1 um), and each of its nodes carries 39 to 60 fF of wiring, mostly coupling between neighbouring chain nets (HA to GRB 18 fF and HA to HC 18 fF). GATEB (127 fF) and DET (106 fF) run on the core bus and add about 2 ns more. The next cut must shorten these logic nets (placement of the chain next to the switch row and local channel tracks), and shrink the core, which at 45,282 um2 is still far over its plan.
