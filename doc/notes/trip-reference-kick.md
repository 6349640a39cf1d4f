# Trip reference kick, idle tail and idle ramp

## The reference moved with PBIAS

Each photon moved VREF by +8.7 mV at the trip and -5.9 mV after re-arm at tt on the extraction. Most of that was not kick-back from the comparator pair onto VREF. The tail source hung on PBIAS, and its drain swung by about 0.6 V each time the tail switch closed or opened, so its gate-drain capacitance kicked PBIAS, which moved every unit current and with them the reference current into RREF. The kick decayed with the time constant of PBIAS (several pF on about 1 uA), far longer than a cycle.

The tail source now hangs on a line of its own, PT, set by a small PMOS diode (MTPD) fed from NBIAS by a copy of the multiplier NMOS (MTN), so the core's NBIAS port now reaches a device. The diode is drawn at the tail's own length, so the tail current still tracks the bias. The tail line costs about 3 uA of idle current. The tail node itself is held at VSS by MTD while idle, so every cycle starts from the same state; before, it floated at 0.32 V at rest and 0.56 to 0.87 V after a cycle. CREF grew from 10 x 10 um to 28 x 28 um, which takes what remains of the pair's own channel charge.

| Figure, code 13 | tt | ss_cold | ff_hot |
|---|---|---|---|
| VREF peak above idle during a cycle, schematic, before (mV) | 10.1 | 6.2 | 11.4 |
| VREF peak above idle during a cycle, schematic, after (mV) | 1.2 | 1.0 | 1.7 |
| VREF peak above idle during a cycle, extracted, before (mV) | 8.7 | 5.4 | 11.0 |
| VREF peak above idle during a cycle, extracted, after (mV) | 1.6 | 1.2 | 2.4 |
| the same on the tree of run H, extracted (mV) | 1.7 | 1.2 | 2.3 |

These come from a scratch single-photon deck with probes on the ramp, VREF, the comparator nodes and PBIAS, run with `signoff sim` on the schematic (`--schematic`) and on the extraction at a 20 ps step; the deck is not kept. The second_photon bench records the swing of VREF over the whole cycle (peak to trough, as a share of its idle level) with the row's figures.

## Idle current through the ramp switches

While idle, about 15 uA of base and trim current ran into the ramp and down through the discharge and hold switches, which held the idle ramp at 3.5 mV. The base line UB now reaches the ramp cascode only while GATEB is low (MSRUN) and goes to the dump cascode while idle (MSIDLE, driven by a local inverter of GATEB, so the run line of the hold release carries no extra load). The idle ramp is now at a few nV. The dump cascode was not widened, because while the ramp runs it still carries only the groups whose bits are clear.

Steering at the cascode's drain instead, with NMOS switches to the ramp and to VSS, was tried first. It doubled the swing of VREF (1.1 to 2.3% of its level) and put the second photon at ss_cold 1.47% short, so it was not kept.

The ramp at the moment of re-arm is still 1.4 to 6.5% of the trip level (second_photon bench, extracted), because the discharge switch has only the recharge pulse to empty the ramp capacitor. The hold switch keeps the ramp at VSS until the next run settles, so this level does not reach the next hold-off; the ramp_start row judges that start.

## A probe net on the core bus

HOLD was first brought out as a port of the hold-off, so that a bench could probe it on the schematic and the extraction alike. The layout script then routed it as a core net along the bus, and its extra wiring slowed the deliberately slow fall of HOLD: on the extraction at ss_cold the hold release came 2.45 ns after the photon against 2.37 ns with HOLD kept inside (scratch probe runs at the untrimmed code). HOLD stays inside the hold-off, and ramp_start probes it by its extracted name. RCHB and Q, brought out later, are kept off the bus by the layout script (doc/notes/reset-ramp.md).
