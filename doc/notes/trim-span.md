# Trim span and step

The trim rows ask for a largest step of at most 4% and a span of at least 30% on each side, both on the dead time at the untrimmed code. With a hold-off current of (B + k) units and a dead time D(k) = F + A/(B + k), where F is the part of the dead time that does not scale with the ramp current, both figures scale with h = 1 - F/D(u). For B = 30 and code 10 they are met together only for h between 0.90 and 0.93. The widest joint margin that any base and untrimmed code reach is about 3%, at B = 33, code 11 and h near 0.99.

## Attempt 1

Base of 30 units, code 10, a fixed reference of 24 units. The comparator delay (about 2.5 ns), the reset pulse (0.9 ns) and the detection and logic delays left F at about 5 ns, so h was near 0.76. The first whole sign-off run gave a span of 23.9% at ss_cold and a largest step of 4.12% at ss_cold, with 9 of 10 mismatch samples at tt over 4% (3.90% to 4.38%). The binary transitions showed steps up to twice their neighbours, because each group's steering switch had the same width, so the ramp node carried the drain capacitance of the selected groups only.

## Attempt 2

The trip reference gained quarter units in binary groups that feed the reference resistor while their code bit is clear, so the trip level falls by a quarter unit a code step. This subtracts a constant from the dead time and cancels F. The steering switches and their drivers were sized in proportion to their groups, which removed the transition steps, and the untrimmed code moved to 11. On a partial sweep at tt the largest step was 4.24% with spans of 35.8% and 33.1%, so the compensation had overshot and the law was steeper than needed.

## Attempt 3

Base of 33 units, with the reference compensation kept. The free-running periods varied by about 0.4 ns from cycle to cycle, because each cycle kicks the gate lines that the hold-off current mirrors, so the trim_sweep bench now takes the steps from single-photon dead times at every code. At tt this gave a largest step of 3.97% and a span of 31.0% (a 32-unit base, trim_sweep bench, schematic). The figures of the 33-unit base over corners and mismatch are those of the last whole sign-off run, which signoff/pending quotes.

In the last whole sign-off run the 33-unit base gave a largest step of 3.83% at tt, 3.71% at ss_cold and 4.11% at ff_hot, spans of 30.5%, 30.3% and 31.6%, and 3 of 10 mismatch samples at tt over 4% (worst 4.71%). The span row is met and the step rows stand in signoff/pending. Note that the sweep's photon arrives 20 ns after the start of each run, and the dead time there is 0.5 ns shorter than 100 ns after the start (20.64 against 21.14 ns at tt and code 11), so the sweep may still see the trip reference settling from the operating point.

## Attempt 4

Removing the charge step at the start of the ramp (ramp-start-charge.md) took away a constant that had been acting as a negative fixed part. With the ramp starting clean, the 33-unit base at code 11 gave spans of 19.8% at tt, 22.6% at ss_cold and 17.9% at ff_hot. A fit of the tt sweep to D(k) = F + T (39.75 - 0.25 k)/(33 + k) gives a fixed part F of 10.1 ns, half the dead time. Three terms made it up.

- Drain capacitance that rode the ramp with the selected current. Each group's steering switches were sized 0.42 um a unit, so every selected unit brought its own drain and about 0.84 um of switch junction onto the ramp. Capacitance that grows with the current acts as a fixed time c V / i.
- The NMOS comparator, about 2.5 ns at tt and more as the trip level fell (trip-comparator-delay.md).
- The hold release (0.7 to 1.1 ns), the reset pulse (about 0.9 ns) and the detection and logic delays.

### Changes

The steering switches of every group, to the ramp and to VSS, are now 0.42 um, with drivers of one size, so the ramp carries only the unit drains and a fixed switch capacitance for each group. The comparator is a low-threshold PMOS pair with a tail that flows only while the ramp runs (trip-comparator-delay.md). The trip reference now removes full units, so the law is

D(k) = F + T (R0 + 31 - k)/(B + k)

| Item | Attempt 3 | Attempt 4 |
|---|---|---|
| base B | 33 units | 80 units (MB[79:0], W=0.42 um, L=8 um) |
| fixed reference R0 | 32 units + 31 quarter units at code 0 | 40 units (MREF[39:0]) |
| reference units removed by the code | 31 quarter units, two L=16 um in series | 31 units (MRU0 to MRU4[15:0]), W=0.42 um, L=8 um |
| trip level, code 31 against code 0 | 0.80 | 0.56 (0.37 and 0.65 V at tt) |
| reference resistor | 2 x 60 um of res_high_po_0p35 | 2 x 31 um |
| ramp capacitor | 7 x 7 um MIM | 13.5 x 13.5 um MIM |
| untrimmed code | 11 | 13 (benches/untrimmed.spice) |

The base units are copies of the trim unit. Wide two-finger base devices (W=3.36 um, L=8 um) were tried first to halve the drain area a unit, but that size falls in a model bin of the kit that stops ngspice at tt (Vsat below zero), and the bins that do run give currents that do not scale with the width (a W=3 um, L=8 um device carries 2.4 times the unit, not 7), so the base would not have tracked the units over process. A law model with F near 5 ns gives a best worst step of 2.85% for B = 80, R0 = 40 and code 13 at a 32% span.

### Figures

A fit of the tt sweep gives F = 4.4 ns (3.6 ns at ff_hot, 4.6 ns at ss_cold), against 10.1 ns before. The comparator takes 1.5 to 2.0 ns of it, the hold release 0.8 ns.

| Corner | Untrimmed dead time | Code 0 | Code 31 | step_max_pct | step_min_pct | span_pct |
|---|---|---|---|---|---|---|
| tt | 20.86 ns | 29.17 ns | 14.49 ns | 2.96 | 1.50 | 32.44 |
| ss_cold | 25.63 ns | 34.86 ns | 17.02 ns | 7.96 (3.51 without code 24) | -4.27 (1.48 without code 24) | 33.59 |
| ff_hot | 16.97 ns | 22.42 ns | 11.24 ns | 2.95 | 1.55 | 32.10 |

The tt row comes from `signoff sim signoff/snipad.toml trim_sweep --corner tt --samples 0`, the others from `--corner ss_cold` and `--corner ff_hot` (schematic). The ss_cold and ff_hot sweeps and the tt law fit were run with the final netlist except for the tt sweep's 14 x 14 um capacitor in the fit. The untrimmed dead time at tt is the dead_time_ns of `signoff sim signoff/snipad.toml reset --corner tt`.

At ss_cold, code 24 alone first came out 1.6 ns short, and 3 of 10 mismatch samples at tt stopped in the bench, because the operating point of a few codes was a false one (sweep-operating-point.md). With the operating point taken from a transient settling instead, the last whole sign-off run (`signoff run signoff/snipad.toml`, schematic) gives a largest step of 3.51% at ss_cold, 2.96% at tt and 2.95% at ff_hot, a smallest step of at least 1.49%, a span of at least 32.1%, and over 10 mismatch samples at tt a largest step of 2.89 to 3.16% and a smallest of 1.48 to 1.53%. The step and span rows are met at every corner and sample.

The ramp_start row stays met at 0.03 to 0.94% (`signoff sim signoff/snipad.toml ramp_start --corner CORNER --at vdd=1.62,1.98`), and the idle current at tt is 28.7 uA (`signoff sim signoff/snipad.toml idle --corner tt`), since the reference and the base now draw 182 units.

## Unit counts after the hold-off repairs

The schematic alone must reach 20 ns at code 0 at ff_hot, while the extraction, about 21% slower, must still reach it at code 31 at ss_cold with room for mismatch, so the code must span more than the 2.46 to 1 of 80 base and 40 reference units. A first cut with 72 base and 36 reference units (2.66 to 1, ramp capacitor 13.4 um) met both ends, but the whole run on it failed trim_step at ff_hot: 5.14% between codes 30 and 31 against at most 4%. At ff_hot the comparator trips early at the lowest trip levels, which 36 reference units reach at the top codes. The reference keeps its 40 units and the base went to 64 instead (2.63 to 1). The ramp capacitor first went to 12.3 um, which put the extracted single-photon dead time at ss_cold at 28.67 ns, over the 28.6 ns of signoff/core.toml, and then to 12.2 um (28.36 ns). Run H meets every step row, 3.27% at worst (ss_cold).
