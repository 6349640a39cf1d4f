v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=4 W=4 nf=1 mult=1 ad="'int((1+1)/2) * 4/1 * 0.29'" pd="'2*int((1+1)/2) * (4/1 + 0.29)'" as="'int((1+2)/2) * 4/1 * 0.29'" ps="'2*int((1+2)/2) * (4/1 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=PLOOP}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=PLOOP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {diode of the PMOS mirror, gate line PLOOP; L=4 for matching to M5A and M5B, W=4 keeps VSG low at ss_cold 1.62 V} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 L=4 W=4 nf=1 mult=1 ad="'int((1+1)/2) * 4/1 * 0.29'" pd="'2*int((1+1)/2) * (4/1 + 0.29)'" as="'int((1+2)/2) * 4/1 * 0.29'" ps="'2*int((1+2)/2) * (4/1 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -20 200 0 1 {name=l6 sig_type=std_logic lab=PLOOP}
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
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=PLOOP}
C {devices/lab_pin.sym} -20 600 0 1 {name=l14 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {M2A to M2D: K=4 beside M1, four repeated units} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M2B L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 sig_type=std_logic lab=PLOOP}
C {devices/lab_pin.sym} -20 800 0 1 {name=l18 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {unit of K=4} 50 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M2C L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l21 sig_type=std_logic lab=PLOOP}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l22 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l23 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {unit of K=4} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M2D L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l25 sig_type=std_logic lab=PLOOP}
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
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MS2 L=1 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l47 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 380 800 0 1 {name=l48 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 420 830 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 800 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {eight times the W/L of M1, so START falls while M1 carries a small part of the bias current, even against MS4 in a 0.2 us ramp} 450 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l51 sig_type=std_logic lab=PLOOP}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l52 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {injector into PLOOP, W/L=0.1 holds it under 5 uA until MS2 sees the loop current} 450 980 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MS4 L=4 W=4 nf=1 mult=1 ad="'int((1+1)/2) * 4/1 * 0.29'" pd="'2*int((1+1)/2) * (4/1 + 0.29)'" as="'int((1+2)/2) * 4/1 * 0.29'" ps="'2*int((1+2)/2) * (4/1 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l82 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {lift of START, about 0.14 pF of gate to VDD, so START follows about 70% of a fast supply ramp that the chain cannot follow} 450 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5A L=4 W=4 nf=1 mult=1 ad="'int((1+1)/2) * 4/1 * 0.29'" pd="'2*int((1+1)/2) * (4/1 + 0.29)'" as="'int((1+2)/2) * 4/1 * 0.29'" ps="'2*int((1+2)/2) * (4/1 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l85 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l86 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {output diode on PBIAS, with M5B two copies of M3 at twice its current, so PBIAS keeps the VSG of M3} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M5B L=4 W=4 nf=1 mult=1 ad="'int((1+1)/2) * 4/1 * 0.29'" pd="'2*int((1+1)/2) * (4/1 + 0.29)'" as="'int((1+2)/2) * 4/1 * 0.29'" ps="'2*int((1+2)/2) * (4/1 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l89 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l90 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {second copy of M3} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M6A L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l93 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l94 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l95 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {M6A to M6H, replica of M2A to M2D at twice the current, drain at the loop's voltage so the copy is exact at every corner} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M6B L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l97 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l98 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l99 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {unit of the replica} 1250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M6C L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l101 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 800 0 1 {name=l102 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l103 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {unit of the replica} 1250 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M6D L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l105 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 1000 0 1 {name=l106 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l107 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {unit of the replica} 1250 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M6E L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l109 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l110 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l111 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {unit of the replica} 1250 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M6F L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l113 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 1400 0 1 {name=l114 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l115 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {unit of the replica} 1250 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M6G L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l117 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 1600 0 1 {name=l118 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l119 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {unit of the replica} 1250 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M6H L=4 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l121 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 1800 0 1 {name=l122 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l123 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {unit of the replica} 1250 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2000 0 0 {name=R3A L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l125 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l126 sig_type=std_logic lab=RMID6}
C {devices/lab_pin.sym} 1180 2000 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {replica of R1, two in parallel for twice the current} 1250 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2200 0 0 {name=R3B L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2170 0 0 {name=l128 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 1200 2230 0 0 {name=l129 sig_type=std_logic lab=RMID6}
C {devices/lab_pin.sym} 1180 2200 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {second copy of R1} 1250 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1600 2000 0 0 {name=R4A W=0.42 L=300 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1970 0 0 {name=l131 sig_type=std_logic lab=RMID6}
C {devices/lab_pin.sym} 1600 2030 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 2000 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {replica of R2, two in parallel} 1650 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1600 2200 0 0 {name=R4B W=0.42 L=300 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2170 0 0 {name=l134 sig_type=std_logic lab=RMID6}
C {devices/lab_pin.sym} 1600 2230 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 2200 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {second copy of R2} 1650 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MO1 L=4 W=4 nf=1 mult=1 ad="'int((1+1)/2) * 4/1 * 0.29'" pd="'2*int((1+1)/2) * (4/1 + 0.29)'" as="'int((1+2)/2) * 4/1 * 0.29'" ps="'2*int((1+2)/2) * (4/1 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l137 sig_type=std_logic lab=SETTLED}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l138 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {sense of the output line, a copy of M3} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MO2 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l141 sig_type=std_logic lab=SETTLED}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l142 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {release reference at a fifth of the current of M1, so the slew stops about 20 mV above the final PBIAS, margin for the release delay at ff} 1650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MO3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l145 sig_type=std_logic lab=SLEW}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l146 sig_type=std_logic lab=SETTLED}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {inverter, L=0.5 for a small crossover current} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MO4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l149 sig_type=std_logic lab=SLEW}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l150 sig_type=std_logic lab=SETTLED}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {inverter, L=0.5 for a small crossover current} 1650 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MO5 L=0.5 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l153 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l154 sig_type=std_logic lab=SLEW}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l155 sig_type=std_logic lab=LIMIT}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {output injector switch, L=0.5 keeps its leakage out of the output current at ff_hot} 1650 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MO6 L=1 W=4 nf=1 mult=1 ad="'int((1+1)/2) * 4/1 * 0.29'" pd="'2*int((1+1)/2) * (4/1 + 0.29)'" as="'int((1+2)/2) * 4/1 * 0.29'" ps="'2*int((1+2)/2) * (4/1 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l157 sig_type=std_logic lab=LIMIT}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l158 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {limit of the output injector at 16 times the W/L of M1, 14 to 19 uA, so PBIAS comes down in about 0.2 us} 1650 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 0 0 0 {name=CW8 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l161 sig_type=std_logic lab=PLOOP}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {wire load} 2050 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 200 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l163 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {wire load} 2050 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 400 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l165 sig_type=std_logic lab=RMID6}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {wire load} 2050 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 600 0 0 {name=CW11 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l167 sig_type=std_logic lab=SETTLED}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {wire load} 2050 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 800 0 0 {name=CW12 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l169 sig_type=std_logic lab=SLEW}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {wire load} 2050 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1000 0 0 {name=CW13 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l171 sig_type=std_logic lab=LIMIT}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {wire load} 2050 980 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=PBIAS}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=NBIAS}
