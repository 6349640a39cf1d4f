v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=ML1P1 L=0.15 W=8 nf=1 mult=1 ad="'int((1+1)/2) * 8/1 * 0.29'" pd="'2*int((1+1)/2) * (8/1 + 0.29)'" as="'int((1+2)/2) * 8/1 * 0.29'" ps="'2*int((1+2)/2) * (8/1 + 0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=PHASE}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=RDONE}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=LP1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {phase latch, nor of rdone and phaseb, wide for the PHASE and PHASEB wiring} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=ML1P2 L=0.15 W=8 nf=1 mult=1 ad="'int((1+1)/2) * 8/1 * 0.29'" pd="'2*int((1+1)/2) * (8/1 + 0.29)'" as="'int((1+2)/2) * 8/1 * 0.29'" ps="'2*int((1+2)/2) * (8/1 + 0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=LP1}
C {devices/lab_pin.sym} -20 200 0 1 {name=l6 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {phase latch} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=ML1N1 L=0.15 W=2.52 nf=1 mult=1 ad="'int((1+1)/2) * 2.52/1 * 0.29'" pd="'2*int((1+1)/2) * (2.52/1 + 0.29)'" as="'int((1+2)/2) * 2.52/1 * 0.29'" ps="'2*int((1+2)/2) * (2.52/1 + 0.29)'" nrd="'0.29 / 2.52'" nrs="'0.29 / 2.52'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=PHASE}
C {devices/lab_pin.sym} -20 400 0 1 {name=l10 sig_type=std_logic lab=RDONE}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {phase latch} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=ML1N2 L=0.15 W=2.52 nf=1 mult=1 ad="'int((1+1)/2) * 2.52/1 * 0.29'" pd="'2*int((1+1)/2) * (2.52/1 + 0.29)'" as="'int((1+2)/2) * 2.52/1 * 0.29'" ps="'2*int((1+2)/2) * (2.52/1 + 0.29)'" nrd="'0.29 / 2.52'" nrs="'0.29 / 2.52'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=PHASE}
C {devices/lab_pin.sym} -20 600 0 1 {name=l14 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {phase latch} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=ML2P1 L=0.15 W=3.36 nf=1 mult=1 ad="'int((1+1)/2) * 3.36/1 * 0.29'" pd="'2*int((1+1)/2) * (3.36/1 + 0.29)'" as="'int((1+2)/2) * 3.36/1 * 0.29'" ps="'2*int((1+2)/2) * (3.36/1 + 0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} -20 800 0 1 {name=l18 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 20 770 0 0 {name=l19 sig_type=std_logic lab=LP2}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {phase latch, nor of trip and phase, held clear while bok is low} 50 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=ML2P2 L=0.15 W=3.36 nf=1 mult=1 ad="'int((1+1)/2) * 3.36/1 * 0.29'" pd="'2*int((1+1)/2) * (3.36/1 + 0.29)'" as="'int((1+2)/2) * 3.36/1 * 0.29'" ps="'2*int((1+2)/2) * (3.36/1 + 0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l21 sig_type=std_logic lab=LP2}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l22 sig_type=std_logic lab=PHASE}
C {devices/lab_pin.sym} 20 970 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {phase latch} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=ML2N1 L=0.15 W=3.36 nf=1 mult=1 ad="'int((1+1)/2) * 3.36/1 * 0.29'" pd="'2*int((1+1)/2) * (3.36/1 + 0.29)'" as="'int((1+2)/2) * 3.36/1 * 0.29'" ps="'2*int((1+2)/2) * (3.36/1 + 0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l25 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l26 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l27 sig_type=std_logic lab=LN2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {phase latch} 50 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=ML2N2 L=0.15 W=3.36 nf=1 mult=1 ad="'int((1+1)/2) * 3.36/1 * 0.29'" pd="'2*int((1+1)/2) * (3.36/1 + 0.29)'" as="'int((1+2)/2) * 3.36/1 * 0.29'" ps="'2*int((1+2)/2) * (3.36/1 + 0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l29 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} -20 1400 0 1 {name=l30 sig_type=std_logic lab=PHASE}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l31 sig_type=std_logic lab=LN2}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {phase latch} 50 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MRS[12:0] L=0.35 W=3 nf=1 mult=1 ad="'int((1+1)/2) * 3/1 * 0.29'" pd="'2*int((1+1)/2) * (3/1 + 0.29)'" as="'int((1+2)/2) * 3/1 * 0.29'" ps="'2*int((1+2)/2) * (3/1 + 0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l33 sig_type=std_logic lab=RA}
C {devices/lab_pin.sym} 380 0 0 1 {name=l34 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {reset ramp current, 13 units of about 20 uA; L=0.35 keeps the PBIAS gate area near 14 um2 and still follows the bias within about 15% at the corners} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MRSW[1:0] L=0.15 W=3.5 nf=1 mult=1 ad="'int((1+1)/2) * 3.5/1 * 0.29'" pd="'2*int((1+1)/2) * (3.5/1 + 0.29)'" as="'int((1+2)/2) * 3.5/1 * 0.29'" ps="'2*int((1+2)/2) * (3.5/1 + 0.29)'" nrd="'0.29 / 3.5'" nrs="'0.29 / 3.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l57 sig_type=std_logic lab=RR}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l58 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l59 sig_type=std_logic lab=RA}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {reset ramp switch, two fingers, dropping about 0.2 V at the trip so that the units keep their headroom at ss_cold} 450 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=CR W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l61 sig_type=std_logic lab=RR}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {reset ramp capacitor, 134 fF, five times the drawn wiring on RR} 450 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MRDIS L=0.15 W=3.5 nf=1 mult=1 ad="'int((1+1)/2) * 3.5/1 * 0.29'" pd="'2*int((1+1)/2) * (3.5/1 + 0.29)'" as="'int((1+2)/2) * 3.5/1 * 0.29'" ps="'2*int((1+2)/2) * (3.5/1 + 0.29)'" nrd="'0.29 / 3.5'" nrs="'0.29 / 3.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l63 sig_type=std_logic lab=RR}
C {devices/lab_pin.sym} 780 0 0 1 {name=l64 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {discharge, sized with CR} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MRIP L=0.15 W=3.36 nf=1 mult=1 ad="'int((1+1)/2) * 3.36/1 * 0.29'" pd="'2*int((1+1)/2) * (3.36/1 + 0.29)'" as="'int((1+2)/2) * 3.36/1 * 0.29'" ps="'2*int((1+2)/2) * (3.36/1 + 0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l67 sig_type=std_logic lab=RDONE}
C {devices/lab_pin.sym} 780 200 0 1 {name=l68 sig_type=std_logic lab=RDB}
C {devices/lab_pin.sym} 820 170 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 200 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {restores the sense of the shared inverting trigger} 850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MRIN L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l71 sig_type=std_logic lab=RDONE}
C {devices/lab_pin.sym} 780 400 0 1 {name=l72 sig_type=std_logic lab=RDB}
C {devices/lab_pin.sym} 820 430 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {restores the sense} 850 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MBKP L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l500 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l501 sig_type=std_logic lab=BOK}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l502 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l503 sig_type=std_logic lab=VDD}
T {holds phaseb high until the bias runs} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MBKN L=0.15 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l504 sig_type=std_logic lab=LN2}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l505 sig_type=std_logic lab=BOK}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l506 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l507 sig_type=std_logic lab=VSS}
T {set path enabled by bok} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MBDP L=0.5 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l508 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l509 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l510 sig_type=std_logic lab=BIASUP}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l511 sig_type=std_logic lab=VDD}
T {bias detector, conducts a mirror current once the bias runs} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MBDN L=10 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l512 sig_type=std_logic lab=BIASUP}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l513 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l514 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l515 sig_type=std_logic lab=VSS}
T {bias detector pull-down, on while pbias sits near VDD} 1250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MBI1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l516 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 800 0 1 {name=l517 sig_type=std_logic lab=BIASUP}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l518 sig_type=std_logic lab=BOKB}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l519 sig_type=std_logic lab=VDD}
T {bias detector buffer} 1250 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MBI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l520 sig_type=std_logic lab=BOKB}
C {devices/lab_pin.sym} 1180 1000 0 1 {name=l521 sig_type=std_logic lab=BIASUP}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l522 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l523 sig_type=std_logic lab=VSS}
T {bias detector buffer} 1250 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MBI2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l524 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l525 sig_type=std_logic lab=BOKB}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l526 sig_type=std_logic lab=BOK}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l527 sig_type=std_logic lab=VDD}
T {bias detector buffer} 1250 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MBI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l528 sig_type=std_logic lab=BOK}
C {devices/lab_pin.sym} 1180 1400 0 1 {name=l529 sig_type=std_logic lab=BOKB}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l530 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l531 sig_type=std_logic lab=VSS}
T {bias detector buffer} 1250 1380 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=PBIAS}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=TRIP}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=RDB}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=PHASE}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=PHASEB}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=RR}
T {recharge phase latch and the reset ramp} -300 -200 0 0 0.3 0.3 {}
T {the phase is set by the level of the hold-off trip and cleared by the reset ramp, and the ramp starts from} -300 -230 0 0 0.3 0.3 {}
T {the phase, so a short trip still gives a whole recharge pulse} -300 -260 0 0 0.3 0.3 {}
T {while the bias is down pbias sits at VDD, bok is low and the latch is held clear, so the pixel never powers up in} -300 -290 0 0 0.3 0.3 {}
T {the recharge phase} -300 -320 0 0 0.3 0.3 {}
