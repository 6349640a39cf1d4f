* bench fixture: the diode, its anode supply, code and injection through kit
* inverters, and OUT into a kit buffer

.subckt fixture vdd sense out t4 t3 t2 t1 t0 inj photon inject_stop=1

* diode with anode at minus breakdown
xdiode cathode anode photon spad
vanode anode 0 -10.2
vdiode sense cathode 0

* code and injection through kit inverters, their levels riding the supply node;
* the code bits are sources, so a bench can alter them between runs without
* loading the circuit again; injection starts at 2 ns so that the operating point
* is the armed pixel, and stops at inject_stop
.param bit4 = {floor(code/16)%2}
vb4 b4 0 {bit4}
bc4 c4 0 v = (1 - v(b4)) * v(vdd)
.param bit3 = {floor(code/8)%2}
vb3 b3 0 {bit3}
bc3 c3 0 v = (1 - v(b3)) * v(vdd)
.param bit2 = {floor(code/4)%2}
vb2 b2 0 {bit2}
bc2 c2 0 v = (1 - v(b2)) * v(vdd)
.param bit1 = {floor(code/2)%2}
vb1 b1 0 {bit1}
bc1 c1 0 v = (1 - v(b1)) * v(vdd)
.param bit0 = {code%2}
vb0 b0 0 {bit0}
bc0 c0 0 v = (1 - v(b0)) * v(vdd)
vinjection injection 0 pwl(0 1 2n 1 2.1n {1 - inject} {inject_stop} {1 - inject} {inject_stop + 0.1n} 1)
bci ci 0 v = v(injection) * v(vdd)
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
