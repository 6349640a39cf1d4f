snipad reset bench
* one photon; the recharge from Mr turning on until the sense node reaches 90% of VDD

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
vph photon 0 pwl(0 0 100n 0 100.05n 1 100.15n 1 100.2n 0)

.control
save v(vdd) v(sense) v(xpix.xcore.rchb) v(xpix.xcore.q)
tran $&tstep 140n 60n
meas tran recharge_on when v(xpix.xcore.rchb)={vdd/2} fall=1 td=101n
meas tran sense_high when v(sense)={0.9*vdd} rise=1 td=101n
meas tran sense_low find v(sense) when v(xpix.xcore.rchb)={vdd/2} fall=1 td=101n
meas tran recharge_off when v(xpix.xcore.rchb)={vdd/2} rise=1 td=101n
meas tran release when v(xpix.xcore.q)={vdd/2} fall=1 td=101n
let reset_ns = (sense_high - recharge_on)*1e9
let reset_pulse_ns = (recharge_off - recharge_on)*1e9
let window_ns = (recharge_off - release)*1e9
let dead_time_ns = (recharge_off - 100n)*1e9
let start_mv = sense_low*1e3
echo "reset_ns = $&reset_ns"
echo "sense_at_recharge_mv = $&start_mv"
echo "reset_pulse_ns = $&reset_pulse_ns"
echo "window_ns = $&window_ns"
echo "dead_time_ns = $&dead_time_ns"
rusage time totiter traniter tranpoints
.endc
.end
