v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {upper pull-up stack, wide for the RDB wiring} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 200 0 1 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {upper pull-up stack} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 400 0 1 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {lower pull-down stack} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 600 0 1 {name=l14 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {lower pull-down stack} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPF L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -20 800 0 1 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 770 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {feedback sets the falling trip, kept weak for about 0.2 V of hysteresis} 50 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNF L=0.15 W=1.26 nf=1 mult=1 ad="'int((1+1)/2) * 1.26/1 * 0.29'" pd="'2*int((1+1)/2) * (1.26/1 + 0.29)'" as="'int((1+2)/2) * 1.26/1 * 0.29'" ps="'2*int((1+2)/2) * (1.26/1 + 0.29)'" nrd="'0.29 / 1.26'" nrs="'0.29 / 1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l21 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l22 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {feedback sets the rising trip} 50 980 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=OUT}
T {six-transistor schmitt trigger, inverting} -300 -200 0 0 0.3 0.3 {}
