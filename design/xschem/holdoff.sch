v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=PBIAS}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=NBIAS}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=DET}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=PHASEB}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=GATEB}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=RAMP}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VREF}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=CMPB}
T {run gate, ramp runs while DET is high outside the recharge phase, wide for the GATEB wiring} 0 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MGP1 L=0.15 W=5 nf=1 mult=1 ad="'int((1+1)/2) * 5/1 * 0.29'" pd="'2*int((1+1)/2) * (5/1 + 0.29)'" as="'int((1+2)/2) * 5/1 * 0.29'" ps="'2*int((1+2)/2) * (5/1 + 0.29)'" nrd="'0.29 / 5'" nrs="'0.29 / 5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 0 20 -30 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MGP2 L=0.15 W=5 nf=1 mult=1 ad="'int((1+1)/2) * 5/1 * 0.29'" pd="'2*int((1+1)/2) * (5/1 + 0.29)'" as="'int((1+2)/2) * 5/1 * 0.29'" ps="'2*int((1+2)/2) * (5/1 + 0.29)'" nrd="'0.29 / 5'" nrs="'0.29 / 5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 0 220 -30 {}
C {devices/lab_pin.sym} 220 30 0 0 {name=l4 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 180 0 0 1 {name=l5 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MGN1 L=0.15 W=7.5 nf=1 mult=1 ad="'int((1+1)/2) * 7.5/1 * 0.29'" pd="'2*int((1+1)/2) * (7.5/1 + 0.29)'" as="'int((1+2)/2) * 7.5/1 * 0.29'" ps="'2*int((1+2)/2) * (7.5/1 + 0.29)'" nrd="'0.29 / 7.5'" nrs="'0.29 / 7.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} -20 200 0 1 {name=l8 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 20 230 0 0 {name=l9 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 20 200 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MGN2 L=0.15 W=7.5 nf=1 mult=1 ad="'int((1+1)/2) * 7.5/1 * 0.29'" pd="'2*int((1+1)/2) * (7.5/1 + 0.29)'" as="'int((1+2)/2) * 7.5/1 * 0.29'" ps="'2*int((1+2)/2) * (7.5/1 + 0.29)'" nrd="'0.29 / 7.5'" nrs="'0.29 / 7.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 400 20 430 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l11 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} -20 400 0 1 {name=l12 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} 20 430 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MRUNP L=0.15 W=2.52 nf=1 mult=1 ad="'int((1+1)/2) * 2.52/1 * 0.29'" pd="'2*int((1+1)/2) * (2.52/1 + 0.29)'" as="'int((1+2)/2) * 2.52/1 * 0.29'" ps="'2*int((1+2)/2) * (2.52/1 + 0.29)'" nrd="'0.29 / 2.52'" nrs="'0.29 / 2.52'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 700 20 670 {}
C {devices/lab_pin.sym} 20 670 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MRUNN L=0.15 W=1.26 nf=1 mult=1 ad="'int((1+1)/2) * 1.26/1 * 0.29'" pd="'2*int((1+1)/2) * (1.26/1 + 0.29)'" as="'int((1+2)/2) * 1.26/1 * 0.29'" ps="'2*int((1+2)/2) * (1.26/1 + 0.29)'" nrd="'0.29 / 1.26'" nrs="'0.29 / 1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 820 20 850 {}
C {devices/lab_pin.sym} 20 850 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 20 730 20 790 {}
N -20 700 -20 820 {}
N 20 760 80 760 {}
C {devices/lab_pin.sym} -20 700 0 1 {name=l16 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 80 760 0 0 {name=l17 sig_type=std_logic lab=RUN}
T {ramp} 600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CH W=12.2 L=12.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l18 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 600 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {ramp capacitor, sets the hold-off with the reference resistor; sized so the schematic alone reaches 20 ns at code 0 at ff_hot} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MDIS L=0.15 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 200 620 230 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l20 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 580 200 0 1 {name=l21 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 620 230 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {clears the ramp within the recharge phase} 660 150 0 0 0.2 0.2 {}
T {trip reference} 1200 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RREF1 L=31 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l23 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l24 sig_type=std_logic lab=RRA}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {reference resistor, about 0.65 V at code 0 and 0.37 V at code 31 at tt} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 200 0 0 {name=RREF2 L=31 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l26 sig_type=std_logic lab=RRA}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MREF[39:0] L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 400 1220 370 {}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l29 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l30 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {40 fixed reference units, the trim unit repeated so the ratio holds; with the 64 base units the code spans 2.63 to 1 in hold-off} 1260 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CREF W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l32 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {holds the reference within 0.5% while the comparator pair takes its channel charge at the crossing} 1240 550 0 0 0.2 0.2 {}
T {trip comparator} 1800 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MTP L=0.5 W=32.0 nf=1 mult=1 ad="'int((1+1)/2) * 32.0/1 * 0.29'" pd="'2*int((1+1)/2) * (32.0/1 + 0.29)'" as="'int((1+2)/2) * 32.0/1 * 0.29'" ps="'2*int((1+2)/2) * (32.0/1 + 0.29)'" nrd="'0.29 / 32.0'" nrs="'0.29 / 32.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l180 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l181 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l182 sig_type=std_logic lab=VDD}
T {tail source, about 95 uA at tt while the ramp runs, on its own line} 1860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MTS L=0.15 W=3.36 nf=1 mult=1 ad="0.9744" pd="7.3" as="0.9744" ps="7.3" nrd="0.08631" nrs="0.08631" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l105 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l106 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l107 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {tail switch below the source, so PBIAS sees no swing and the tail runs only with the ramp} 1860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd="0.0725" nrs="0.0725" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l109 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l110 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l111 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {low-threshold PMOS pair, headroom for trip levels of 0.3 to 0.75 V} 1860 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 400 0 0 {name=MC2 L=0.5 W=4 nf=1 mult=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd="0.0725" nrs="0.0725" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l113 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2180 400 0 1 {name=l114 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l115 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MC3 L=0.5 W=2 nf=1 mult=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd="0.145" nrs="0.145" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l117 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l118 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {mirror load} 1860 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MC4 L=0.5 W=2 nf=1 mult=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd="0.145" nrs="0.145" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l121 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2180 600 0 1 {name=l122 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MCOFF L=0.15 W=0.42 nf=1 mult=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd="0.6905" nrs="0.6905" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 770 0 0 {name=l125 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2180 800 0 1 {name=l126 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 2220 830 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {holds the output low while idle, the side of a ramp below the trip} 2260 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=MK1 L=0.5 W=4 nf=1 mult=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd="0.0725" nrs="0.0725" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l129 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l130 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {low-threshold second stage against a 2 uA load, wide so the first stage swings only to about 0.5 V} 2660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=MK2 L=1 W=1 nf=1 mult=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd="0.29" nrs="0.29" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 200 0 1 {name=l134 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l135 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {load, about 2 uA} 2660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 400 0 0 {name=MKUP L=0.15 W=0.84 nf=1 mult=1 ad="0.2436" pd="2.26" as="0.2436" ps="2.26" nrd="0.3452" nrs="0.3452" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 400 0 1 {name=l138 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l139 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {pulls the output high while idle} 2660 350 0 0 0.2 0.2 {}
T {ramp hold} 3400 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MHD1P L=0.15 W=2.52 nf=1 mult=1 ad="'int((1+1)/2) * 2.52/1 * 0.29'" pd="'2*int((1+1)/2) * (2.52/1 + 0.29)'" as="'int((1+2)/2) * 2.52/1 * 0.29'" ps="'2*int((1+2)/2) * (2.52/1 + 0.29)'" nrd="'0.29 / 2.52'" nrs="'0.29 / 2.52'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l141 sig_type=std_logic lab=HA}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l142 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {hold delay from the run phase} 3460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 120 0 0 {name=MHD1N L=0.15 W=1.26 nf=1 mult=1 ad="'int((1+1)/2) * 1.26/1 * 0.29'" pd="'2*int((1+1)/2) * (1.26/1 + 0.29)'" as="'int((1+2)/2) * 1.26/1 * 0.29'" ps="'2*int((1+2)/2) * (1.26/1 + 0.29)'" nrd="'0.29 / 1.26'" nrs="'0.29 / 1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 90 0 0 {name=l145 sig_type=std_logic lab=HA}
C {devices/lab_pin.sym} 3380 120 0 1 {name=l146 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 3420 150 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 120 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 300 0 0 {name=MHD2P L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 330 0 0 {name=l149 sig_type=std_logic lab=HC}
C {devices/lab_pin.sym} 3380 300 0 1 {name=l150 sig_type=std_logic lab=HA}
C {devices/lab_pin.sym} 3420 270 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 300 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {charges CHD: the hold release lags GATEB by a few hundred ps} 3460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 420 0 0 {name=MHD2N L=0.15 W=1.26 nf=1 mult=1 ad="'int((1+1)/2) * 1.26/1 * 0.29'" pd="'2*int((1+1)/2) * (1.26/1 + 0.29)'" as="'int((1+2)/2) * 1.26/1 * 0.29'" ps="'2*int((1+2)/2) * (1.26/1 + 0.29)'" nrd="'0.29 / 1.26'" nrs="'0.29 / 1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 390 0 0 {name=l153 sig_type=std_logic lab=HC}
C {devices/lab_pin.sym} 3380 420 0 1 {name=l154 sig_type=std_logic lab=HA}
C {devices/lab_pin.sym} 3420 450 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 420 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3650 360 0 0 {name=CHD W=3.5 L=3.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3650 330 0 0 {name=l157 sig_type=std_logic lab=HC}
C {devices/lab_pin.sym} 3650 390 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {sets the hold release with MHD2P, beside the hold switch so its wiring stays short} 3710 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 600 0 0 {name=MHD3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 630 0 0 {name=l159 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 3380 600 0 1 {name=l160 sig_type=std_logic lab=HC}
C {devices/lab_pin.sym} 3420 570 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 600 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 720 0 0 {name=MHD3N L=0.6 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 690 0 0 {name=l163 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 3380 720 0 1 {name=l164 sig_type=std_logic lab=HC}
C {devices/lab_pin.sym} 3420 750 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 720 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {slow fall, so the hold switch charge drains to VSS} 3460 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1000 0 0 {name=MHOLD L=0.15 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 970 0 0 {name=l167 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 3380 1000 0 1 {name=l168 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 3420 1030 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 1000 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {holds the ramp at VSS until the discharge switch is off, then lets go slowly, so switch charge drains to VSS} 3460 950 0 0 0.2 0.2 {}
T {tail bias line} 4200 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MTN L=4 W=3.0 nf=1 mult=1 ad="'int((1+1)/2) * 3.0/1 * 0.29'" pd="'2*int((1+1)/2) * (3.0/1 + 0.29)'" as="'int((1+2)/2) * 3.0/1 * 0.29'" ps="'2*int((1+2)/2) * (3.0/1 + 0.29)'" nrd="'0.29 / 3.0'" nrs="'0.29 / 3.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l171 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 4180 0 0 1 {name=l172 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {copy of the multiplier NMOS at three times its current} 4260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 200 0 0 {name=MTPD L=0.5 W=1.0 nf=1 mult=1 ad="'int((1+1)/2) * 1.0/1 * 0.29'" pd="'2*int((1+1)/2) * (1.0/1 + 0.29)'" as="'int((1+2)/2) * 1.0/1 * 0.29'" ps="'2*int((1+2)/2) * (1.0/1 + 0.29)'" nrd="'0.29 / 1.0'" nrs="'0.29 / 1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 170 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 200 0 1 {name=l176 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 4220 230 0 0 {name=l177 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 4220 200 0 0 {name=l178 sig_type=std_logic lab=VDD}
T {tail line diode, L=0.5 like the tail source; the switched tail kicks this line and not PBIAS, whose kicks moved every unit current} 4260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=MTD L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 0 {name=l183 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2180 1000 0 1 {name=l184 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {holds the tail at VSS while idle, so every cycle starts from the same state} 2260 950 0 0 0.2 0.2 {}
