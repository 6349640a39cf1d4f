snipad quench bench
* one photon on the armed pixel and a second in mid hold-off; the quench ends when
* the diode current falls below its 10 uA latching current for the rest of the hold-off

.include design/snipad.spice
.include benches/spad.spice
.include benches/fixture.spice
.include benches/untrimmed.spice
.param code={untrimmed_code} inject=0
.param tstep=20p
.csparam tstep={tstep}

vdd vdd 0 {vdd}
xpix vdd 0 sense out t4 t3 t2 t1 t0 inj snipad
xfix vdd sense out t4 t3 t2 t1 t0 inj photon fixture
vph photon 0 pwl(0 0 30n 0 30.05n 1 30.15n 1 30.2n 0 38n 0 38.05n 1 38.15n 1 38.2n 0)

.control
save v(vdd) v(sense) i(v.xfix.vdiode) v(xpix.xcore.q)
tran $&tstep 80n 20n
meas tran clamp_v find v(sense) at=36n
meas tran hold_a find i(v.xfix.vdiode) at=36n
let clamp_mv = clamp_v*1e3
let hold_ua = hold_a*1e6
echo "clamp_mv = $&clamp_mv"
echo "hold_ua = $&hold_ua"
wrdata quench.txt i(v.xfix.vdiode) v(xpix.xcore.q)
rusage time totiter traniter tranpoints
.endc
.end
