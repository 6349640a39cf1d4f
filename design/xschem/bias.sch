v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=4 W=4 nf=1 mult=1 ad="'int((1+1)/2) * 4/1 * 0.29'" pd="'2*int((1+1)/2) * (4/1 + 0.29)'" as="'int((1+2)/2) * 4/1 * 0.29'" ps="'2*int((1+2)/2) * (4/1 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {diode of the PMOS mirror, gate line PBIAS; L=4 for matching to the trim units, W=4 keeps VSG low at ss_cold 1.62 V} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 L=4 W=4 nf=1 mult=1 ad="'int((1+1)/2) * 4/1 * 0.29'" pd="'2*int((1+1)/2) * (4/1 + 0.29)'" as="'int((1+2)/2) * 4/1 * 0.29'" ps="'2*int((1+2)/2) * (4/1 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -20 200 0 1 {name=l6 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {1:1 copy of M3 feeding M1} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -20 400 0 1 {name=l10 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {NMOS diode, gate line NBIAS; W/L=1/4 puts 1 uA in moderate inversion, where the current drift over temperature is least} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M2A L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -20 600 0 1 {name=l14 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {M2A to M2D: K=4 beside M1, four repeated units} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M2B L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -20 800 0 1 {name=l18 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {unit of K=4} 50 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M2C L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l21 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l22 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l23 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {unit of K=4} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M2D L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l25 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l26 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l27 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {unit of K=4} 50 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1400 0 0 {name=R1 L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l29 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l30 sig_type=std_logic lab=RMID}
C {devices/lab_pin.sym} -20 1400 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {poly share of the composite resistor, kept short: every extra ohm of it raises the temperature drift} 50 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 400 0 0 0 {name=R2 W=0.42 L=300 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l32 sig_type=std_logic lab=RMID}
C {devices/lab_pin.sym} 400 30 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {n+ diffusion, 714 squares, sets 1 uA; its tc1 of 1.42e-3/K offsets most of the mobility term} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MS1A L=20 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l35 sig_type=std_logic lab=SPU1}
C {devices/lab_pin.sym} 380 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 200 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {start-up pull-up, always on; three L=20 in series (the longest binned length) hold its idle current under 0.3 uA at ff_hot} 450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MS1B L=20 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l39 sig_type=std_logic lab=SPU2}
C {devices/lab_pin.sym} 380 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 370 0 0 {name=l41 sig_type=std_logic lab=SPU1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {second third of the start-up pull-up} 450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MS1C L=20 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l43 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 380 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 570 0 0 {name=l45 sig_type=std_logic lab=SPU2}
C {devices/lab_pin.sym} 420 600 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {last third of the start-up pull-up} 450 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MS2 L=4 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l47 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 380 800 0 1 {name=l48 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 420 830 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 800 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {twice M1, overpowers the pull-up by more than 10x once the core runs} 450 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l51 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l52 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {injector, pulls PBIAS towards VSS while START is high so that MS2 is sure to see the core current; off once START falls} 450 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l59 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 800 30 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {wire load, PBIAS route to the consumers} 850 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 200 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 170 0 0 {name=l61 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 800 230 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {wire load} 850 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 400 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 370 0 0 {name=l63 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 800 430 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {wire load} 850 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 600 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 570 0 0 {name=l65 sig_type=std_logic lab=RMID}
C {devices/lab_pin.sym} 800 630 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {wire load} 850 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 800 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 770 0 0 {name=l67 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 800 830 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {wire load} 850 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1000 0 0 {name=CW6 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 970 0 0 {name=l69 sig_type=std_logic lab=SPU1}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {wire load} 850 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1200 0 0 {name=CW7 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l71 sig_type=std_logic lab=SPU2}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {wire load} 850 1180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=PBIAS}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=NBIAS}
