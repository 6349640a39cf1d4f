# MIM top-plate landing

The top plate of each MIM capacitor (the hold-off ramp, the trip reference and the reset ramp) leaves the capacitor on metal4 and drops through a via3 to a metal3 landing, where a via2 takes it to the metal2 wires. In the first drawing the landing sat 0.4 um above the plate's metal3. Both decks refused it: the kit's KLayout deck asks 1.2 um between the bottom plate and other metal3 (capm.2b_a), and Magic asks 1.34 um from the capacitor to unrelated metal3 (capm.11).

The metal4 strip now runs 1.5 um past the plate's edge before the landing, so the landing keeps 1.5 um from the plate. Both decks pass.
