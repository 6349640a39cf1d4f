# Trim DAC supply switch kicked the gate line

The first trim DAC switched the common source of all 61 unit sources from VDD with one PMOS, so that the hold-off current flowed only while the ramp ran. At each detection the common source rose by about 0.6 V, and the gate capacitance of the units (about 30 fF each at W=0.42 um, L=8 um) coupled it into PBIAS. In the quench bench at tt with a stand-in bias, PBIAS moved from 0.56 V to 0.78 V, the units were nearly off, and the ramp did not reach its trip level within 40 ns.

The units now conduct all the time with their sources on VDD. Each group is steered at its drain by a low-threshold NMOS pair, to the ramp while the ramp runs and the code selects it, or to VSS otherwise. The drains then sit near 0 V in both states, like the ramp at its start, so no charge is shared when the ramp starts. The cost is the hold-off current in the idle supply current (idle bench, about 14 uA at tt against the 40 uA limit).

The first steering switches were PMOS. With the PMOS threshold of this kit near 1 V they could not pass the ramp's 0 to 0.65 V, and the units left saturation. Low-threshold NMOS switches pass the whole ramp.
