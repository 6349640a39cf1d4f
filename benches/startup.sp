snipad start-up bench
* 10 us supply ramp; the bias settles when the trip reference (a copy of the unit
* current in a resistor) stays within 2%, the pixel is armed when the sense node
* is up and OUT is low

.include design/snipad.spice
.include benches/spad.spice
.include benches/fixture.spice
.param code=10 inject=0

vdd vdd 0 pwl(0 0 10u {vdd})
xpix vdd 0 sense out t4 t3 t2 t1 t0 inj snipad
xfix vdd sense out t4 t3 t2 t1 t0 inj photon fixture
vph photon 0 0

.control
save v(vdd) v(sense) v(out) v(xpix.xcore.vref)
tran 5n 15u 0 5n uic
wrdata startup.txt v(vdd) v(sense) v(out) v(xpix.xcore.vref)
.endc
.end
