snipad quench bench
* one photon on the armed pixel; avalanche onset to diode current below 10 uA

.include design/snipad.spice
.include benches/spad.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xpix vdd 0 sense out t4 t3 t2 t1 t0 inj snipad
xfix vdd sense out t4 t3 t2 t1 t0 inj photon fixture
.param code=10 inject=0
vph photon 0 pwl(0 0 200n 0 200.05n 1 200.15n 1 200.2n 0)

.control
set wr_singlescale
tran 20p 260n 150n
meas tran onset when i(v.xfix.vdiode)=10u rise=1
meas tran release when i(v.xfix.vdiode)=10u fall=1 td=200n
let quench_delay_ns = (release - onset)*1e9
meas tran clamp_mv find v(sense) at=210n
let clamp_mv = clamp_mv*1e3
meas tran hold_ua find i(v.xfix.vdiode) at=210n
let hold_ua = hold_ua*1e6
meas tran det_rise when v(out)={vdd/2} rise=1 td=199n
meas tran rearm when v(sense)={0.9*vdd} rise=1 td=201n
let dead_ns = (rearm - onset)*1e9
echo "quench_delay_ns = $&quench_delay_ns"
echo "clamp_mv = $&clamp_mv"
echo "hold_ua = $&hold_ua"
echo "dead_ns = $&dead_ns"

.endc
.end
