# Hold-off trip comparator

The trip level is the unit current into a res_high_po reference (VREF), and a comparator compares the ramp with it. Three faults were met in the first cuts.

A PMOS input pair had no headroom. The PMOS threshold of this kit is near 1 V, so with inputs near 0.5 V the tail ran out of voltage at 1.62 V. The pair is now NMOS (nfet_01v8_lvt) with VREF set to about 0.65 V, which keeps the trim units in saturation at ss_cold.

The idle output was held at VDD. When the ramp started, the 1 uA tail had to slew the output node down from VDD first, which took longer than the ramp, and the comparator tripped early with the ramp at 0.2 V. The idle output is now held low, the side that a ramp below the trip level gives.

With the reference at 1.57 V (a stand-in bias that gave twice the unit current) the pair could not pull its output below the second stage's threshold. The reference resistor is now sized from the bias block's real unit current, and the second stage is a skewed inverter that trips a few hundred millivolts above the low output level.

The comparator still needs about 2 ns of ramp overdrive to trip at tt. That time does not scale with the trim code, so it adds to the fixed part of the dead time and narrows the trim span (see trim-span.md).
