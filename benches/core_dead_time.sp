snipad core dead time bench
* one photon at the untrimmed code; dead time from the photon to the end of the recharge pulse,
* recorded to 60 ns past the photon, well beyond the row's upper limit

.include build/xschem/bias.spice
.include benches/spad.spice
.include benches/fixture.spice
.include benches/untrimmed.spice
.param code={untrimmed_code} inject=0

vdd vdd 0 {vdd}
xbias vdd 0 pbias nbias bias
xcore vdd 0 sense out t4 t3 t2 t1 t0 inj pbias nbias core
xfix vdd sense out t4 t3 t2 t1 t0 inj photon fixture
vph photon 0 pwl(0 0 100n 0 100.05n 1 100.15n 1 100.2n 0)

.control
save v(vdd) v(sense) v(out) v(xcore.rchb)
tran 50p 160n 60n
meas tran recharge_off when v(xcore.rchb)={vdd/2} rise=1 td=101n
let dead_time_ns = (recharge_off - 100n)*1e9
echo "dead_time_ns = $&dead_time_ns"
rusage time totiter traniter tranpoints
.endc
.end
