# Reset ramp on its capacitor

The recharge pulse lasts from the phase latch setting until the reset ramp RR crosses the upper trip of its Schmitt trigger (xreset_trigger), which clears the latch through RDB and RDONE. RR is charged by thirteen PBIAS units (MRS, L = 0.35 um, W = 3 um, about 20 uA each) through the switch MRSW into CR, an 8 x 8 um MIM of 134 fF at tt. MRDIS holds RR at VSS outside the phase. The pulse is measured on RCHB, from the recharge gate falling to its rising.

In the first drawn cut CR was 3.4 um (26 fF) and six units of L = 0.5 um gave about 80 uA. RR carried 20 fF of drawn wiring, as much as CR, so the pulse rested on a load that the schematic did not show: 0.54 ns on the schematic against 0.90 ns extracted at tt, and 0.43 ns at ff_hot on the schematic, under the row's 0.6 ns. CR is now five times the 26 fF of wiring drawn on RR, and the current has grown with it.

## Unit length

The current of a PBIAS unit and its gate area are traded against how well it follows the bias over the corners. The table comes from a scratch deck, not kept, of the bias with one PMOS of each size on PBIAS and its drain at 0.6 V (`signoff sim --schematic` at each corner, operating point).

| L (um) | W (um) | Current per gate area at tt (uA/um2) | Current at ss_cold over tt | Current at ff_hot over tt |
|---|---|---|---|---|
| 0.15 | 1.2 | 319 | 0.709 | 1.308 |
| 0.25 | 2 | 55 | 0.828 | 1.204 |
| 0.35 | 2.8 | 19.3 | 0.873 | 1.153 |
| 0.5 | 4 | 7.3 | 0.905 | 1.116 |
| 1 | 8 | 1.2 | 0.979 | 1.021 |

The pulse spreads with the capacitor corner and with the unit current, and the re-arm window at ss_cold (at most 1.6 ns, about 0.2 ns more than the pulse on the extraction) bounds the long side while the 0.6 ns minimum on the schematic at ff_hot bounds the short one. L = 0.35 um is the shortest length that keeps both with margin. The thirteen units take 13.65 um2 of gate on PBIAS against 12 um2 before, where units of L = 0.5 um would have needed about 35 um2. Each unit is 3 um wide, so that the layout script draws it as one finger, and MRSW (two fingers) and MRDIS are 3.5 um a finger.

NBIAS reaches no device in the core and was considered as the reference. It would need a falling ramp on NMOS sinks whose drains swing by the supply, and NBIAS carries only a few hundred fF of gate, so each pulse would kick it by an estimated tens of mV and the beta multiplier with it. PBIAS carries several pF and moves by 2.5 to 5 mV in each pulse.

## Figures

hazards is the bench of the rows reset_pulse (0.6 to 1.5 ns) and rearm_window (at most 1.6 ns). It was run with `signoff sim signoff/snipad.toml hazards --corner tt,ss_cold,ff_hot -j 2`, once on the extracted core and once with `--schematic`. The reset deck (`signoff sim signoff/snipad.toml reset`, 20 ps step) gives the same pulse within 15 ps.

| Corner | Pulse, schematic (ns) | Pulse, extracted (ns) | Extracted / schematic | Window, schematic (ns) | Window, extracted (ns) | hazard_errors (both) |
|---|---|---|---|---|---|---|
| tt | 0.826 | 1.000 | 1.21 | 0.908 | 1.140 | 0 |
| ss_cold | 1.077 | 1.284 | 1.19 | 1.185 | 1.480 | 0 |
| ff_hot | 0.650 | 0.807 | 1.24 | 0.718 | 0.909 | 0 |

Before the change the reset deck gave 0.543, 0.708 and 0.429 ns on the schematic and 0.902, 1.183 and 0.732 ns extracted, with a window of 1.379 ns at ss_cold. The schematic now meets the pulse row at every corner, with 8% to spare at ff_hot. The extraction meets both rows, with 0.12 ns to spare on the window at ss_cold.

The reset_pulse leaf grew from 32.9 x 56.8 um to 35.5 x 61.7 um, and the drawn core from 46,609 to 47,026 um2 (signoff/core.toml, SIGNOFF PASS with DRC, LVS and the planted layout fault).

The reset units also load the bias. The start-up bench on the extracted core (armed_us) gave 1.497, 1.826 and 1.365 us at tt, ss_cold and ff_hot, against 1.813 us before at ss_cold. At the crossing ff_passives_high (benches/crossings.toml, outside CI) it went from 1.999 to 2.018 us, over the 2 us row.

## Failures met on the way

1. **RDB on the core bus.** A scaled cut (CR 10 um, nineteen units) gave 0.924 ns on the schematic against 1.171 ns extracted at tt, and 1.558 ns extracted at ss_cold, over the row. The extracted netlist with the wiring of one net deleted showed RDB as the largest term: the trigger's output ran up to the core bus and back down into reset_pulse with 28.8 fF, and a Schmitt output that switches on a slow ramp costs about 8 ps a fF. layout/core.tcl now joins RDB by a short metal3 hop over the trigger, and a spine rises to its leaf's top only where its net takes the bus. RDB fell to 15.3 fF and the extracted pulse to 1.074 ns.
2. **Units split by the layout script.** In a cut with six units of W = 4 um at L = 0.25 um, the extracted ramp with the wiring of RR and RA deleted ran 11% faster than the schematic's (1.32 against 1.19 V/ns at tt). The script draws a 4 um unit as two 2 um fingers, and the models bin those apart from the 4 um device. Every device on the ramp is now at most 3.5 um wide.
3. **Short units spread the pulse.** Nine units of L = 0.25 um (CR 12 um) gave a ratio of 1.81 between ss_cold and ff_hot on the schematic, against 1.62 at L = 0.35 um. With the extraction about 20% above the schematic no pulse length then kept both the re-arm window at ss_cold and the 0.6 ns minimum at ff_hot.
4. **Window at ss_cold.** The cut with CR 10 um and nineteen units of L = 0.35 um put the extracted window at 1.616 ns at ss_cold. CR went to 8 um with thirteen units, which moves the pulse down on both netlists.

The figures of items 1 to 4 come from a scratch copy of the reset deck with probes on PHASE, PHASEB, RESET_RAMP and RDB, run with `signoff sim` on the schematic and on the extraction of each cut, and from the same deck on copies of the extracted netlist with one net's wiring deleted. Neither is kept.

## What the extraction still adds

The extraction's pulse is about 20% longer than the schematic's at every corner. Deleting one net's wiring from the extracted netlist at tt (1.004 ns with all of it, same scratch deck) gives:

| Wiring deleted | Drawn wiring | Pulse, extracted (ns) |
|---|---|---|
| none | | 1.004 |
| RESET_RAMP | 26.0 fF | 0.852 |
| RDB | 16.2 fF | 0.869 |
| PHASE and PHASEB | 52.6 and 91.8 fF | 0.940 |
| RDONE and the latch's inner nodes | 16.5 fF on RDONE | 0.933 |
| RA | 27.2 fF | 1.018 |

The terms do not add up, because the same wiring also slows the edge that starts the pulse. RR's wiring is a sixth of its capacitance, and the logic nets are wires of the netlist-driven placer. Both shrink with the hand-placed redraw, and CR can then be set again against the drawn wiring.
