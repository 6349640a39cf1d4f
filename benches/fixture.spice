* bench fixture: the diode, its anode supply, code and injection through kit
* inverters, and OUT into a kit buffer

.subckt fixture vdd sense out t4 t3 t2 t1 t0 inj photon

* diode with anode at minus breakdown
xdiode cathode anode photon spad
vanode anode 0 -10.2
vdiode sense cathode 0

* code and injection from the global parameters code and inject, each through a kit
* inverter; injection starts at 2 ns so that the operating point is the armed pixel
vc4 c4 0 {(1 - floor(code/16)%2)*vdd}
vc3 c3 0 {(1 - floor(code/8)%2)*vdd}
vc2 c2 0 {(1 - floor(code/4)%2)*vdd}
vc1 c1 0 {(1 - floor(code/2)%2)*vdd}
vc0 c0 0 {(1 - code%2)*vdd}
vci ci 0 pwl(0 {vdd} 2n {vdd} 2.1n {(1 - inject)*vdd})
xi4 c4 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_1
xi3 c3 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_1
xi2 c2 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_1
xi1 c1 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_1
xi0 c0 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_1
xii ci 0 0 vdd vdd inj sky130_fd_sc_hd__inv_1

* output load
xbuf out 0 0 vdd vdd outbuf sky130_fd_sc_hd__buf_1
cout outbuf 0 5f
.ends fixture
