* single-photon avalanche diode, bench model
* saturation and exponential branches joined by a log-sum after Jin, Cao and Yang,
* "Design and implementation of high performance single-photon avalanche diode in
* 180 nm CMOS technology", section 1; breakdown after Faramarzpour et al., "Fully
* Integrated Single Photon Avalanche Diode Detector in Standard CMOS 0.18-um
* Technology", section III

.subckt spad cathode anode photon vbd=10.2 isat=1m i0=1.667m vslope=3 nlog=1e-4 ilatch=10u cdiode=150f

* diode and wiring capacitance
cj cathode anode {cdiode}

* excess bias, softened at zero
bex ex 0 v = {v(cathode, anode) - vbd}
bpos pos 0 v = {v(ex) > 0.05 ? v(ex) + 2m*ln(1 + exp(-v(ex)/2m)) : 2m*ln(1 + exp(max(v(ex), -0.5)/2m))}

* current the avalanche would carry if latched
bpot pot 0 v = {-nlog*ln(exp(-isat/nlog) + exp(-i0*(exp(v(pos)/vslope) - 1)/nlog))}

* avalanche latch: a photon sets it only above the latching current, and it
* releases once the current would fall below it
bset set 0 v = {1/(1 + exp(-min(max((v(photon) - 0.5)/0.01, -60), 60))) * 1/(1 + exp(-min(max((v(pot) - ilatch)/0.2u, -60), 60)))}
brel rel 0 v = {1/(1 + exp(-min(max((ilatch - v(pot))/0.1u, -60), 60)))}
bstate 0 state i = {0.05*v(set)*(1 - v(state)) - 0.05*v(rel)*v(state)}
cstate state 0 1p
rstate state 0 1e9

* avalanche and leakage
bav cathode anode i = {v(state)*v(pot) + 1p*v(pos)/1}
.ends spad
