# Quench delay does not see a weak quench NMOS

The planted fault draws MQ at ten times its length. It moves the quench delay only from 0.49 ns to 0.64 ns at tt and from 0.41 ns to 0.53 ns at ff_hot (quench bench, schematic), far inside the 3 ns limit. The cause is physical. Rq supplies under 8 uA, below the 10 uA latching current, so the avalanche discharges the node through the diode's own 1.8 kOhm and quenches passively in about 1.2 ns. MQ only shortens that, and a weak MQ still clamps the node within 16 mV at tt and 21 mV at ff_hot.

A weak MQ shows in the clamp level, which the architecture budgets at 5 mV so that the diode carries under 3 uA in hold-off. The quench bench prints clamp_mv in mid hold-off, the project row quench_clamp holds it to 5 mV, and a second fault entry with the same patch is held to that row. The entry on quench_delay is kept and stands in signoff/pending as not caught, because no design change that keeps the quench as fast as it is can make a tenfold MQ length move this figure past 3 ns.

The quench bench also fires a second photon in mid hold-off, and the quench delay runs to the last fall of the diode current below 10 uA before MQ lets go. With the faulted MQ that photon triggers a short avalanche, but it ends within about 50 ps below the 10 uA level, so the figure is unchanged.

## On the drawn core

Since signoff/snipad.toml simulates the extracted core, the fault's build draws the core again from the patched schematic, so the extraction carries the long MQ. In the whole run `signoff run signoff/snipad.toml` of the fifth cut (doc/notes/layout-fifth-cut.md) the entry on quench_delay is caught as well: the quench delay with the fault is 0.79 ns at its lowest corner and 14.96 ns at ff_hot. At ff_hot the weak MQ holds the node at 20.3 mV (quench_clamp, same run), and 20 mV over the diode's 1.8 kOhm is more than its 10 uA latching current, so the second photon in mid hold-off starts an avalanche that lasts until MQ lets go. The figure grows because of the clamp level, as the paragraph above expects; the entry is no longer listed in signoff/pending.
