snipad start-up bench
* 10 us supply ramp, with code and injection riding the supply. The record runs
* 30 us past the ramp, so that its last microsecond gives the final values.

.include design/snipad.spice
.include benches/spad.spice
.include benches/fixture.spice
.include benches/untrimmed.spice
.param code={untrimmed_code} inject=0

vdd vdd 0 pwl(0 0 10u {vdd})
xpix vdd 0 sense out t4 t3 t2 t1 t0 inj snipad
xfix vdd sense out t4 t3 t2 t1 t0 inj photon fixture
vph photon 0 0

.control
save v(vdd) v(sense) v(out) v(xpix.xcore.vref) v(xpix.xcore.rchb) v(xpix.xcore.ramp) v(t0) v(inj)
tran 5n 40u 0 5n uic
wrdata startup.txt v(vdd) v(sense) v(out) v(xpix.xcore.vref) v(xpix.xcore.rchb) v(xpix.xcore.ramp) v(t0) v(inj)
rusage time totiter traniter tranpoints
.endc
.end
