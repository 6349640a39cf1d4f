# Charge step at the start of the hold-off ramp

In the first cut the hold-off ramp jumped by about 160 mV (25% of the trip level at tt) within 0.1 ns of GATEB falling. The discharge switch MDIS let go of the ramp at once, while the steering switches were still turning on one to three gate delays later. The channel charge of the base switch (13.86 um of low-threshold NMOS) and of the selected group switches was then drawn from the ramp capacitor. The step scaled with VDD and threshold, so it made most of the hold-off's supply term and widened the spread between ss_cold and ff_hot.

The ramp is now held by a second switch, MHOLD in trim_dac, until every steering switch is on. Its gate comes from three inverters after the base switch gate, and the last of them has a slow pull-down (L=1 um), so the switch turns off over a few hundred picoseconds and its own channel charge drains to VSS. The switch charge of the steering now flows to VSS through MHOLD while it is still on. The base switches were cut from 13.86 to 0.84 um, with drivers of 0.84/0.42 um. The group switches are now 0.42 um for every group (trim-span.md, attempt 4). MDIS still clears the ramp at the end of the hold-off without delay.

The ramp_start bench extrapolates the linear part of the ramp (30 to 60% of the trip level) back to the moment the gate of MHOLD falls through 0.4 V and prints the magnitude of what is left there as a share of the trip level.

| Corner | ramp_step_pct at 1.62 V | at 1.98 V | Hold release after GATEB |
|---|---|---|---|
| tt | 0.76 | 0.21 | 1.00 / 0.71 ns |
| ss_cold | 0.94 | 0.47 | 1.15 / 0.78 ns |
| ff_hot | 0.66 | 0.03 | 0.89 / 0.67 ns |

The figures come from `signoff sim signoff/snipad.toml ramp_start --corner CORNER --at vdd=1.62,1.98` (schematic, 5 ps step, untrimmed code 13, 80-unit base and 13.5 x 13.5 um ramp capacitor of trim-span.md, attempt 4). The release delay adds about 0.7 to 1.1 ns to the fixed part of the dead time.

A hold release derived from fewer gate delays was tried first. At ss_cold the switch of the 16-unit group turned on about 0.5 ns after GATEB, after the hold had already let go, and the ramp jumped by 50 mV at code 31. A 1 um hold switch with a fast gate held the ramp at I x Ron, about 16 mV, and dumped its own charge onto the ramp.
