* whole-loop fixture: the diode, a 50 MHz clock and the kit cells around the pixel
* (loop_fixture), and the search logic behind its bridges (loop_logic); the logic's
* d_cosim model, trimlogic, is given by the deck

.subckt loop_fixture vdd sense out t4 t3 t2 t1 t0 inj c4 c3 c2 c1 c0 ci photon clockbuf outbuf finish

* diode with anode at minus breakdown
xdiode cathode anode photon spad
vanode anode 0 -10.2
vdiode sense cathode 0

* clock through a kit buffer
vclock clock 0 pulse(0 1 5n 0.1n 0.1n 9.9n 20n)
bclock clocksource 0 v = v(clock) * v(vdd)
xclock clocksource 0 0 vdd vdd clockbuf sky130_fd_sc_hd__buf_1

* output load, read back as the loop input while INJ is high
* Icarus can not step back in time, and the avalanche of the last photon makes ngspice
* reject steps just after its OUT edge, so that edge must not reach the logic.
xbuf out 0 0 vdd vdd outload sky130_fd_sc_hd__buf_1
cout outload 0 5f
xgate outload inj 0 0 vdd vdd outbuf sky130_fd_sc_hd__and2_1

* code and injection through kit inverters, as in the single-run fixture
xi4 c4 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_1
xi3 c3 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_1
xi2 c2 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_1
xi1 c1 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_1
xi0 c0 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_1
xii ci 0 0 vdd vdd inj sky130_fd_sc_hd__inv_1

* end of the record, for the bench's stop condition only
xfinish finish 0 0 vdd vdd finished sky130_fd_sc_hd__buf_1
.ends loop_fixture

.subckt loop_logic clockbuf outbuf c4 c3 c2 c1 c0 ci photon finish

aclock [clockbuf] [clk] logic_in
aloop [outbuf] [loop] logic_in
alogic [clk loop] [b4 b3 b2 b1 b0 bi photon_d finish_d] trimlogic
adrive [b4 b3 b2 b1 b0 bi] [c4 c3 c2 c1 c0 ci] logic_out
aphoton [photon_d] [photon] photon_out
afinish [finish_d] [finish] finish_out

* bridge delays set to 10 ps in place of the 1 ns default; the logic's outputs are
* unknown until its reset, and the drive bridges hold them at the level of code 0
* with no injection
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p
.model photon_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p
.model finish_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
.ends loop_logic
