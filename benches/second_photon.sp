snipad second photon bench
* a photon 25 ns after the re-arm of the one before; its dead time against that of the
* first photon, which meets a pixel idle since start-up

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
vph photon second pwl(0 0 100n 0 100.05n 1 100.15n 1 100.2n 0)
vsecond second 0 pulse(0 1 1u 50p 50p 100p 2u)

.control
save v(vdd) v(sense) v(xpix.xcore.rchb) v(xpix.xcore.ramp) v(xpix.xcore.vref)

* first photon alone
tran $&tstep 160n 60n
meas tran rearm_first when v(xpix.xcore.rchb)={vdd/2} rise=1 td=101n
meas tran idle_ramp find v(xpix.xcore.ramp) at=99n
meas tran rearm_ramp find v(xpix.xcore.ramp) at=rearm_first
meas tran idle_reference find v(xpix.xcore.vref) at=99n
meas tran reference_high max v(xpix.xcore.vref) from=100n to=rearm_first
meas tran reference_low min v(xpix.xcore.vref) from=100n to=160n
let idle_ramp_mv = idle_ramp*1e3
let rearm_ramp_pct = rearm_ramp/idle_reference*100
let reference_swing_pct = (reference_high - reference_low)/idle_reference*100
echo "idle_ramp_mv = $&idle_ramp_mv"
echo "rearm_ramp_pct = $&rearm_ramp_pct"
echo "reference_swing_pct = $&reference_swing_pct"

* the same photon again, and a second one 25 ns after its re-arm
let second_at = rearm_first + 25n
let stop = second_at + 60n
set first = "$&rearm_first"
set second = "$&second_at"
set stop = "$&stop"
alter @vsecond[pulse] = [ 0 1 $second 50p 50p 100p 2u ]
tran $&tstep $stop 60n
meas tran rearm_check when v(xpix.xcore.rchb)={vdd/2} rise=1 td=101n
meas tran rearm_second when v(xpix.xcore.rchb)={vdd/2} rise=1 td=$second
let first_ns = ($first - 100n)*1e9
let second_ns = (rearm_second - $second)*1e9
let rearm_moved_ps = (rearm_check - $first)*1e12
let shift_pct = (second_ns/first_ns - 1)*100
echo "first_ns = $&first_ns"
echo "second_ns = $&second_ns"
echo "rearm_moved_ps = $&rearm_moved_ps"
echo "shift_pct = $&shift_pct"
rusage time totiter traniter tranpoints
.endc
.end
