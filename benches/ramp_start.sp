snipad ramp start bench
* one photon at the untrimmed code; the hold-off ramp's linear part is extrapolated
* back to the moment the ramp hold lets go, and what is left there is the charge
* step left by the discharge and hold switches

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
save v(vdd) v(xpix.xcore.ramp) v(xpix.xcore.vref) v(xpix.xcore.gateb) v(xpix.xcore.xhold_hold)
tran $&tstep 125n 95n

* the hold switch is off once its gate is below 0.4 V
meas tran gate_fall when v(xpix.xcore.gateb)={vdd/2} fall=1 td=100n
meas tran release when v(xpix.xcore.xhold_hold)=0.4 fall=1 td=100n
meas tran trip_level find v(xpix.xcore.vref) at=$&release
let low_level = 0.3*trip_level
let high_level = 0.6*trip_level
meas tran low_time when v(xpix.xcore.ramp)=$&low_level rise=1 td=$&release
meas tran high_time when v(xpix.xcore.ramp)=$&high_level rise=1 td=$&release

let slope = (high_level - low_level)/(high_time - low_time)
let intercept = low_level - slope*(low_time - release)
let ramp_step_pct = 100*abs(intercept)/trip_level
let ramp_delay_ns = (release - gate_fall)*1e9
let trip_level_mv = trip_level*1e3
echo "ramp_step_pct = $&ramp_step_pct"
echo "ramp_delay_ns = $&ramp_delay_ns"
echo "trip_level_mv = $&trip_level_mv"
rusage time totiter traniter tranpoints
.endc
.end
