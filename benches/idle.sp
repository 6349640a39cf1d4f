snipad idle bench
* armed and dark; mean supply current from a transient, since the phase latch
* could sit anywhere in an operating point

.include design/snipad.spice
.include benches/spad.spice
.include benches/fixture.spice
.include benches/untrimmed.spice
.param code={untrimmed_code} inject=0

vdd vdd 0 {vdd}
xpix vdd 0 sense out t4 t3 t2 t1 t0 inj snipad
xfix vdd sense out t4 t3 t2 t1 t0 inj photon fixture
vph photon 0 0

.control
save i(vdd) v(sense) v(out)
tran 1n 3u
meas tran supply avg i(vdd) from=2u to=3u
meas tran sense_v avg v(sense) from=2u to=3u
let idle_current_ua = -supply*1e6
echo "idle_current_ua = $&idle_current_ua"
echo "idle_sense_v = $&sense_v"
rusage time totiter traniter tranpoints
.endc
.end
