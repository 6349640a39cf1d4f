# Fifth cut: the drawn core times like its design

After the fourth cut the extracted core took 32.56 ns at tt, 42.90 ns at ss_cold and 26.55 ns at ff_hot for one photon at the untrimmed code, against 20.13, 24.81 and 16.35 ns on the schematic (doc/notes/layout-third-cut.md). The fifth cut changes the circuits and layout/core.tcl until the extraction meets every row on its own, and signoff/snipad.toml now simulates the extracted core.

## How the causes were found

Two scratch runs, not kept in the project, found each cause. One was a single-photon transient of the extracted core at tt with probes on the internal nets, run next to the same deck on the schematic, which gives the time of each event after the photon (DET, GATEB, the hold release, the comparator, the trip, the phase latch, the reset ramp, the end of the recharge). The other was the same transient on a copy of the extracted netlist with the wiring capacitors of one net deleted, which gives what that net's wiring costs. The wiring figures below come from `signoff extract signoff/core.toml core` (the sum of the wiring capacitors on a net).

## Causes and fixes

1. **The trip reference was kicked by GATEB.** VREF and GATEB ran side by side on the leaf spines and the core bus with 13.9 fF between them. Each photon pulled VREF down by about 50 mV (from 0.535 to 0.484 V 10 ns after the photon, at tt), and VREF recovers only with the reference's own time constant of about 70 ns. That made the hold-off depend on the time since the last photon. layout/core.tcl now gives the quiet nets (RAMP, PBIAS, VREF, NBIAS) their spines and bus tracks together, between those of VDD and VSS. VREF then stays within 10 mV of its resting level through the ramp.

2. **The group lines rode the ramp.** Each group line steered to the ramp carried its wiring (DB 32 fF, D0 to D4 6 to 13 fF) onto the ramp. Deleting those capacitors from the extracted netlist shortened the ramp from 22.0 to 19.5 ns at tt. Because only the selected groups load the ramp, the load also depends on the code, which breaks the DAC law that the search table rests on (slopes that add up over the bits).
   - Attempt 1: a cascode on each group line, under its switches. The group lines then stood still, but the node between each cascode and its switches (6 to 10 fF of wiring) still joined the ramp with its group. Each selected group added a fixed capacitance of about 1.5% of the ramp's, which is as much as the current of the one-unit group. On the extraction at tt the bit weights came out as 1 : 2.65 : 6.0 : 13.3 : 24.9, and trim_step was 5.16% at tt (`signoff sim signoff/snipad.toml trim_sweep --corner tt` on that cut).
   - Attempt 2, taken: the steering moved to the source side of two shared cascodes. PMOS switches on each group line send its current either to UB, the base line, which reaches the ramp through one low-threshold cascode (MCB), or to UD, which reaches VSS through a second one (MCD). Both cascodes take their gate from PBIAS, so UB and UD sit about 0.5 V below VDD and every group line stays put whatever the code. Only MCB's drain and the RAMP wire ride the ramp. On the extraction at tt the bit weights came out as 1 : 2.0 : 3.9 : 7.6 : 14.0, and the code-0 ramp slope grew by 1.20, 2.45, 4.93, 9.94 and 19.9% with bits 0 to 4 alone, against 1.25, 2.5, 5, 10 and 20% for the unit counts (scratch transient at codes 0, 1, 2, 4, 8 and 16).

3. **Static steering.** The switches now follow the code alone, so no switch moves when the ramp starts. The base switches, their three-stage driver and the run gating of the code drivers went, and the trim DAC no longer takes GATEB. The hold switch and its delay (RUN, HA, HC with CHD, HOLD) moved into the hold-off block beside MDIS, because HC and HOLD had carried 37 to 52 fF of wiring between the top of the trim DAC and its switch row. The hold switch now only lets the discharge switch's charge drain to VSS.

4. **Logic nets sized for their wiring.** The nets that leave their leaf or cross it carry 20 to 100 fF: DET 56 to 77 fF, GATEB 94 fF, PHASE 61 fF, PHASEB 100 fF, RDB 39 fF, QB 35 fF, Q 21 fF. DET now has a buffer of its own (DETL stays local to the quench gate, OUT and the injection latch; MDB, 6.72/3.36 um, drives DET to the hold-off), so the quench path no longer carries the DET wiring. The quench NAND (2.52/3.78 um) and its driver (4/2 um), the run gate NAND (5/7.5 um), the phase latch (8 um pull-up, 3.36 um and 2.52 um stages), the RDONE inverter, the recharge gate NAND and buffer, and the Schmitt trigger's pull-down (1.68 um) were widened.

5. **Trip comparator.** Its nodes carry 15 to 17 fF of wiring each, which doubled its delay after the crossing. The tail now gives about 75 uA while the ramp runs (W = 32 um at L = 0.5 um, the gate area of the old tail), and the second stage is 4 um wide. The delay after the crossing fell from 2.07 to 1.26 ns at tt on the extraction.

6. **Reset ramp.** RESET_RAMP carries 23 fF of wiring. CR is 3.4 um and the six ramp sources are 4 um at L = 0.5 um, so the recharge pulse on the extraction sits inside its row of 0.6 to 1.5 ns at every corner.

7. **Ramp capacitor.** RAMP still carries about 50 fF of wiring (31 fF of it to VSS) on about 420 fF. CH went from 13.5 to 13.6 um over the attempts, so that the untrimmed dead time stands near the middle of the core row at the three corners.

8. **Start-up of the bias.** PBIAS carries 448 fF of wiring, 311 fF of it to VDD along the gate lines of the unit rows. That tripled the slow end of the bias settling: 10.5 us into the start-up bench at tt, VREF stood at 0.549 V on the extraction against 0.540 V with PBIAS's wiring deleted (final 0.535 V), and the start-up figure went from 0.52 us on the schematic to 1.49 us on the extraction at tt. The tail and reset ramp sources keep their old gate area on PBIAS (L = 0.5 um), which took the figure back from 1.95 us. The figure stays inside its row at every corner (1.79 us at ss_cold), and the wiring on PBIAS is not reduced yet.

9. **MIM spacing in a shared row.** When the hold capacitor CHD moved into the hold-off block, it stood in one passive row with the reference capacitor, 0.35 um from it. Magic reported 77 met3.3d and 20 capm.11 errors there, and KLayout one m3.3cd, because a capacitor's extent in the layout script ended at its plate. A capacitor's extent now carries 1.4 um of margin on each side, and DRC is clean again in both decks.

The leaves no longer carry wire-load estimates. The schematic is now faster than the extraction (about 14 ns at tt against 21.4 ns), and every row is judged on the extraction.

## Figures of this cut

From `signoff run signoff/core.toml` (extracted core): zero DRC errors in both decks, an LVS match, the missing_contact fault caught, an area of 46,609 um2 (208.9 x 223.1 um) and 2,567 fF of wiring. The single-photon dead time at the untrimmed code is 21.40 ns at tt, 27.68 ns at ss_cold and 16.00 ns at ff_hot (row 15.4 to 28.6 ns).
