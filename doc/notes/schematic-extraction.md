# Schematic against extraction

The drawn core is simulated from its extraction in every sign-off run, while its leaves carry no wire-load estimates, so the schematic shows only the loads that are drawn as kit devices. `make schematic-extraction` keeps the two side by side. It draws the core, runs the core_dead_time bench of signoff/core.toml (one photon at the untrimmed code, from the photon to the end of the recharge pulse) at tt, ss_cold and ff_hot, once with `--schematic` and once on the extraction, and prints both figures and their ratio (benches/schematic_extraction.py). A figure that either run leaves out, or one that comes from the other netlist, fails the target. A schematic figure outside the core row (15.4 to 28.6 ns) does not, since signoff sim's own verdict on the schematic is not used.

The commands are:

    signoff sim signoff/core.toml core_dead_time --corner tt,ss_cold,ff_hot --schematic -j 2 --out build/schematic-extraction/schematic
    signoff sim signoff/core.toml core_dead_time --corner tt,ss_cold,ff_hot -j 2 --out build/schematic-extraction/extracted

## Figures

Run of `make schematic-extraction` on 9406f4a with the reset ramp of doc/notes/reset-ramp.md, RCHB and Q brought out as nets of the core, and RDB on its hop:

| Corner | Schematic (ns) | Extracted (ns) | Extracted / schematic |
|---|---|---|---|
| tt | 18.218 | 21.517 | 1.181 |
| ss_cold | 23.228 | 27.812 | 1.197 |
| ff_hot | 13.747 | 16.090 | 1.170 |

largest difference: +19.7% at ss_cold

The same bench on 9406f4a itself gave 17.913 ns on the schematic against 21.396 ns extracted at tt (ratio 1.194). The schematic misses the core row at ff_hot (13.75 against at least 15.4 ns), while the extraction meets it at every corner.

With the repaired hold-off (doc/notes/trip-reference-kick.md, a 12.2 um ramp capacitor and 64 base units) and the bias of doc/notes/bias-startup.md, on the tree that follows 9406f4a:

| Corner | Schematic (ns) | Extracted (ns) | Extracted / schematic |
|---|---|---|---|
| tt | 18.579 | 22.452 | 1.208 |
| ss_cold | 23.118 | 28.361 | 1.227 |
| ff_hot | 14.889 | 18.017 | 1.210 |

largest difference: +22.7% at ss_cold

At code 0 the schematic gives 20.852 ns at ff_hot, and at code 31 the extraction gives 18.767 ns at ss_cold (core_dead_time with `--at code=0 --schematic` and `--at code=31`), so the trim reaches 20 ns on either netlist.

## What is left

Of the 3.30 ns between the two at tt, the recharge pulse accounts for 0.17 ns (reset deck, 0.837 against 1.004 ns). The rest lies ahead of the trip, in the hold-off and the trim DAC, whose drawn wiring (RAMP, GATEB, DET and the hold chain, doc/notes/layout-fifth-cut.md) the schematic does not show. The aim of 5% at each corner is therefore not met yet. It is taken up again with the hand-placed redraw, which shortens those wires, and the capacitors and drivers that set the hold-off are then sized against the drawn wiring that is left.
