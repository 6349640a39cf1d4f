# Trim span and step

The trim rows ask for a largest step of at most 4% and a span of at least 30% on each side, both on the dead time at the untrimmed code. With a hold-off current of (B + k) units and a dead time D(k) = F + A/(B + k), where F is the part of the dead time that does not scale with the ramp current, both figures scale with h = 1 - F/D(u). For B = 30 and code 10 they are met together only for h between 0.90 and 0.93. The widest joint margin that any base and untrimmed code reach is about 3%, at B = 33, code 11 and h near 0.99.

## Attempt 1

Base of 30 units, code 10, a fixed reference of 24 units. The comparator delay (about 2.5 ns), the reset pulse (0.9 ns) and the detection and logic delays left F at about 5 ns, so h was near 0.76. The first whole sign-off run gave a span of 23.9% at ss_cold and a largest step of 4.12% at ss_cold, with 9 of 10 mismatch samples at tt over 4% (3.90% to 4.38%). The binary transitions showed steps up to twice their neighbours, because each group's steering switch had the same width, so the ramp node carried the drain capacitance of the selected groups only.

## Attempt 2

The trip reference gained quarter units in binary groups that feed the reference resistor while their code bit is clear, so the trip level falls by a quarter unit a code step. This subtracts a constant from the dead time and cancels F. The steering switches and their drivers were sized in proportion to their groups, which removed the transition steps, and the untrimmed code moved to 11. On a partial sweep at tt the largest step was 4.24% with spans of 35.8% and 33.1%, so the compensation had overshot and the law was steeper than needed.

## Attempt 3

Base of 33 units, with the reference compensation kept. The free-running periods varied by about 0.4 ns from cycle to cycle, because each cycle kicks the gate lines that the hold-off current mirrors, so the trim_sweep bench now takes the steps from single-photon dead times at every code. At tt this gave a largest step of 3.97% and a span of 31.0% (a 32-unit base, trim_sweep bench, schematic). The figures of the 33-unit base over corners and mismatch are those of the last whole sign-off run, which signoff/pending quotes.

In the last whole sign-off run the 33-unit base gave a largest step of 3.83% at tt, 3.71% at ss_cold and 4.11% at ff_hot, spans of 30.5%, 30.3% and 31.6%, and 3 of 10 mismatch samples at tt over 4% (worst 4.71%). The span row is met and the step rows stand in signoff/pending. Note that the sweep's photon arrives 20 ns after the start of each run, and the dead time there is 0.5 ns shorter than 100 ns after the start (20.64 against 21.14 ns at tt and code 11), so the sweep may still see the trip reference settling from the operating point.
