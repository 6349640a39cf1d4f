v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MGP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {run gate nand, the ramp runs while det is high outside the recharge phase} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MGP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} -20 200 0 1 {name=l6 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {run gate nand} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MGN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} -20 400 0 1 {name=l10 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {run gate nand} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MGN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} -20 600 0 1 {name=l14 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {run gate nand} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MRUNP L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} -20 800 0 1 {name=l18 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 20 770 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {run inverter} 50 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MRUNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l21 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l22 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {run inverter} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CH W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l25 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {ramp capacitor, about 112 fF so device capacitance is a small share} 50 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MDIS L=0.15 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l27 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} -20 1400 0 1 {name=l28 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {discharge, ramp below 0.5% of the trip level within the recharge phase} 50 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RREF1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l31 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 400 30 0 0 {name=l32 sig_type=std_logic lab=RRA}
C {devices/lab_pin.sym} 380 0 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {reference resistor, about 125 kOhm so the reference current sets 0.65 V} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 200 0 0 {name=RREF2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l34 sig_type=std_logic lab=RRA}
C {devices/lab_pin.sym} 400 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {reference resistor segment} 450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MREF0 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l37 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 380 400 0 1 {name=l38 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 370 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {fixed reference units, the trim unit repeated so the ratio holds over process and temperature} 450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MREF1 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l41 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 380 600 0 1 {name=l42 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 570 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 600 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MREF2 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l45 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 380 800 0 1 {name=l46 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 770 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 800 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MREF3 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l49 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l50 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 970 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MREF4 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l53 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l54 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MREF5 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l57 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 380 1400 0 1 {name=l58 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MREF6 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l61 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 780 0 0 1 {name=l62 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MREF7 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l65 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 780 200 0 1 {name=l66 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 170 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 200 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MREF8 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l69 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 780 400 0 1 {name=l70 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 370 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MREF9 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l73 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 780 600 0 1 {name=l74 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 570 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 600 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MREF10 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 0 {name=l77 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 780 800 0 1 {name=l78 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 770 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 800 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MREF11 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l81 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l82 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 970 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MREF12 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l85 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l86 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MREF13 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l89 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 780 1400 0 1 {name=l90 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MREF14 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l93 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l94 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MREF15 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l97 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l98 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MREF16 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l101 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l102 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MREF17 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l105 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l106 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MREF18 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l109 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1180 800 0 1 {name=l110 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MREF19 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l113 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1180 1000 0 1 {name=l114 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MREF20 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l117 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l118 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MREF21 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l121 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1180 1400 0 1 {name=l122 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MREF22 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l125 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l126 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MREF23 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l129 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l130 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MREF24 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l133 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l134 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MREF25 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l137 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l138 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MREF26 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l141 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l142 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MREF27 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l145 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l146 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MREF28 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l149 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l150 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MREF29 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l153 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1580 1400 0 1 {name=l154 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MREF30 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l157 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l158 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MREF31 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l161 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1980 200 0 1 {name=l162 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CREF W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l165 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {holds the reference against the comparator kick-back, so free-running periods stay equal} 2050 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MTL L=4 W=8 nf=1 mult=1 ad="'int((1+1)/2) * 8/1 * 0.29'" pd="'2*int((1+1)/2) * (8/1 + 0.29)'" as="'int((1+2)/2) * 8/1 * 0.29'" ps="'2*int((1+2)/2) * (8/1 + 0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l167 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l168 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {comparator tail, several uA only while the ramp runs} 2050 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MTS L=0.15 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l171 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1980 800 0 1 {name=l172 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l173 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {tail switch above the source, so the gate line sees no swing} 2050 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1000 0 0 {name=MC1 L=0.5 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l175 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1980 1000 0 1 {name=l176 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l177 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {low-threshold pair keeps the trip level low for the trim units' headroom} 2050 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=MC2 L=0.5 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l179 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l180 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l181 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {comparator pair} 2050 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MC3 L=0.5 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l183 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1980 1400 0 1 {name=l184 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l186 sig_type=std_logic lab=VDD}
T {mirror load} 2050 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MC4 L=0.5 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l187 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l188 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l190 sig_type=std_logic lab=VDD}
T {mirror load, the output swings from the tail node to VDD} 2450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MCOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l191 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2380 200 0 1 {name=l192 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {holds the output low while idle, the same side as a ramp below the trip} 2450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MKN L=0.15 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l195 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 2380 400 0 1 {name=l196 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {skewed inverter, trips a few hundred mV above the low output level} 2450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MKP L=0.5 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l199 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 2380 600 0 1 {name=l200 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l202 sig_type=std_logic lab=VDD}
T {skewed inverter, weak pull-up} 2450 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 800 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l203 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {wire load estimate} 2450 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1000 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 970 0 0 {name=l205 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {wire load estimate} 2450 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1200 0 0 {name=CW3 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l207 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {wire load estimate} 2450 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1400 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=l209 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {wire load estimate} 2450 1380 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 0 0 0 {name=CW4 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l211 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {wire load estimate} 2850 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=PBIAS}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=NBIAS}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=DET}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=PHASEB}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=GATEB}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=RAMP}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=VREF}
C {devices/opin.sym} -300 360 0 0 {name=p10 lab=CMPB}
T {hold-off ramp and its trip comparator} -300 -200 0 0 0.3 0.3 {}
T {the trip level is a unit current into a res_high_po reference, and the ramp current is the same unit times the code,} -300 -230 0 0 0.3 0.3 {}
T {so the hold-off goes as Rref*Ch and neither mobility nor VDD enters it} -300 -260 0 0 0.3 0.3 {}
