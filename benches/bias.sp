bias generator start-up and idle current
.option num_threads=1

vdd vdd 0 pwl(0 0 10u {vdd})
xb vdd 0 pbias nbias bias

* copy of the NBIAS-side PMOS mirror branch, fed from its own supply and held
* at the NBIAS voltage so that it carries the branch current
vrep vrep 0 pwl(0 0 10u {vdd})
xrep nrep pbias vrep vrep sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
erep nrep 0 nbias 0 1

.control
save vdd#branch vrep#branch
tran 10n 20u 0 10n

let branch = -vrep#branch
let supply = -vdd#branch
let last = length(time) - 1
let ifinal = branch[last]
let isupply = supply[last]

* last time outside the 2% band after the ramp ends
let err = abs(branch - ifinal) / ifinal
let late = time gt 10u
let outside = (err gt 0.02) * late * time
let tlast = vecmax(outside)
let settle = abs((tlast - 10u) * (tlast gt 10u))

let bias_current_ua = ifinal * 1e6
let supply_current_ua = isupply * 1e6
let bias_settle_us = settle * 1e6
echo "bias_current_ua = $&bias_current_ua"
echo "supply_current_ua = $&supply_current_ua"
echo "bias_settle_us = $&bias_settle_us"
rusage time totiter traniter tranpoints
.endc
.end
