# Third cut of the core layout

The third cut of layout/core.tcl keeps the leaves, rows and channels of the second cut and changes where the logic stands and how its nets are joined. It passes DRC in both decks and LVS, and the missing_contact fault still fails LVS. The extracted dead time is still well above the schematic's.

## Changes

The drivers of the trim switches (the hold delay chain, the steering drivers and the run gate logic) stood in rows at the top of the trim DAC, about 100 um above the switch row, and every net from them to a switch ran on a metal2 spine at the leaf's right edge beside the others. These rows now stand directly over the switch row, and the upper half of the ramp array sits above them. The upper half's group lines pass down through the logic on metal3 to the switch channel. The groups stay common-centroid, because both halves move apart by the same distance from the centre.

Generic rows are filled in signal order. Each next device is the one that shares the most nets with the devices just placed, and every stretch of that order becomes an NMOS row and a PMOS row over it, so the two halves of an inverter stand one above the other and a chain runs along its rows.

A net that uses two channels is joined on a metal3 line near its terminals. The search for a free place for that line used to reject every x within 0.5 um of any stub in those channels, which left almost no room in a full row and sent most nets to the spines. Only stubs that cross one of the net's own tracks are now in the way, because metal3 crosses the others freely.

The sense and quench leaf, which is joined to no neighbour, stands at the top of the core next to the bus, so its port spines no longer run the full core height.

## Ramp load to VSS

Most of the capacitance between RAMP and VSS came from the ramp capacitor itself. The MIM generator covers the whole plate with contacts and metal4 by default, and Magic extracts 16.8 fF between that metal4 and the metal3 bottom plate (VSS) of a 13.5 um capacitor alone. The capacitors are now drawn with a contact coverage of 30%, which leaves 6.5 fF. The same change lowers the parasitics of the reference and reset ramp capacitors.

## Figures

Wiring capacitance comes from `signoff extract signoff/core.toml core` (sum of the wiring capacitors on each net).

| Net | Second cut | Third cut |
|---|---|---|
| RAMP | 35.8 fF | 23.7 fF |
| HOLD | 38.6 fF | 17.9 fF |
| GRB | 59.6 fF | 26.9 fF |
| HA | 47.8 fF | 22.2 fF |
| HC | 47.8 fF | 22.4 fF |
| GATEB | 127 fF | 112 fF |
| DET | 106 fF | 76.4 fF |
| All wiring | 2,943 fF | 2,592 fF |

The core measures 171.0 x 248.0 um (42,419 um2, from 45,282 um2).

Dead time at the untrimmed code, from `signoff sim signoff/core.toml core_dead_time --corner C` (with `--schematic` for the schematic):

| Corner | Schematic | Second cut | Third cut |
|---|---|---|---|
| tt | 20.13 ns | 38.8 ns | 34.80 ns |
| ss_cold | 24.81 ns | 50.6 ns | beyond the record |
| ff_hot | 16.35 ns | 31.4 ns | 28.34 ns |

## Remaining delay

Event times at tt after the photon at 100 ns, schematic against extraction:

| Event | Schematic | Extracted |
|---|---|---|
| DET rises | 0.37 ns | 1.04 ns |
| GATEB crosses mid-supply | 0.49 ns | 1.89 ns |
| HOLD falls | 1.25 ns | 5.86 ns |
| RAMP leaves VSS | 2.72 ns | 7.50 ns |
| CMPB crosses | 18.70 ns | 29.13 ns |
| recharge ends | 20.13 ns | 34.80 ns |

Three parts of the excess are left. The hold delay chain still takes 4 ns instead of 0.8 ns, with 18 to 27 fF on each of its nodes. The ramp takes 21.6 ns instead of 16 ns to reach the trip point, because the steered group lines (DB 50 fF, D0 to D3 22 to 30 fF, coupled to each other by about 10 fF) and the capacitor's own parasitic add to the ramp capacitance. The reset pulse takes 5.4 ns from TRIP to the end of recharge instead of 1.2 ns, because RESET_RAMP carries 16.6 fF of wiring beside its 2.2 um capacitor and RDB carries 42 fF. GATEB still runs on a 120 um spine from the trim logic to the core bus.

## Fourth cut

The script now places the upper half of the ramp array directly over the switch row and the trim logic over it, so the group lines of both halves are equally short. The drain tracks of a unit block stand 1.4 um apart (from 0.7 um), which halves the coupling between neighbouring group lines, and the leaf spines 1.2 um apart (from 0.5 um), which took 10 to 15 fF off DET, PHASE, PHASEB and GATEB at the cost of area. A resistor is cut into segments of at most 31 um (from 30 um). The reference resistor, two 31 um segments, had been cut into four, and every extra segment adds the head resistance of res_high_po, so VREF stood at 0.551 V against 0.534 V on the schematic at tt and lengthened the hold-off by 3%.

With the circuits unchanged, `signoff run signoff/core.toml` gives zero DRC errors, an LVS match, the fault caught, an area of 50,655 um2, and a dead time at the untrimmed code of 32.56 ns at tt, 42.90 ns at ss_cold and 26.55 ns at ff_hot (benches/core_dead_time.sp now records 60 ns past the photon, so that ss_cold gives a figure).

A trial on a copy of the tree also made the circuits less sensitive to wiring: a 4.4 um reset ramp capacitor with four times the current, a hold release set by a MIM capacitor on HC, and wider drivers on every net that carries 20 to 95 fF. It brought the extraction to 28.32 ns at tt and 23.27 ns at ff_hot against 20.28 and 16.44 ns on its schematic, still 40% slow and still without a value at ss_cold, and its first form (the hold capacitor on HOLD itself) pushed the ramp start step to 3.38% at ss_cold. It was not taken into the design, because the rows had not been rerun on it at every corner. The ramp itself is about 14% slower on the extraction, with some 80 fF of wiring riding it against about 450 fF of ramp capacitance, so a drawn core that times like the schematic needs both those circuit changes and a larger ramp capacitor with the unit currents scaled to it.
