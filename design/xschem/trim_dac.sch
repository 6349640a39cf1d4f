v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=PBIAS}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=T0}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=T1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=T2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=T3}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=T4}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=RAMP}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VREF}
C {devices/ipin.sym} -400 420 0 0 {name=p12 lab=GATEB}
T {base current, always steered to the ramp through its cascode} 0 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB[63:0] L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 0 20 -30 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=UB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {64 base units, the trim unit repeated so the ratio holds over process and temperature} 60 -50 0 0 0.2 0.2 {}
T {code bit 0} 1600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MU0 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 0 1620 -30 {}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l39 sig_type=std_logic lab=U0}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l40 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l41 sig_type=std_logic lab=VDD}
T {1 matched unit, L=8 for matching} 1660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MI0P L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 600 1620 570 {}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=MI0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 720 1620 750 {}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 1620 630 1620 690 {}
N 1580 600 1580 720 {}
N 1620 660 1680 660 {}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l52 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 1680 660 0 0 {name=l53 sig_type=std_logic lab=TB0}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=MNB0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l57 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l58 sig_type=std_logic lab=TB0}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MND0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 1500 1620 1530 {}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l64 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 1580 1500 0 1 {name=l65 sig_type=std_logic lab=TB0}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1700 0 0 {name=MSI0P L=0.15 W=2.52 nf=1 mult=1 ad="'int((1+1)/2) * 2.52/1 * 0.29'" pd="'2*int((1+1)/2) * (2.52/1 + 0.29)'" as="'int((1+2)/2) * 2.52/1 * 0.29'" ps="'2*int((1+2)/2) * (2.52/1 + 0.29)'" nrd="'0.29 / 2.52'" nrs="'0.29 / 2.52'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 1700 1620 1670 {}
C {devices/lab_pin.sym} 1620 1670 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1820 0 0 {name=MSI0N L=0.15 W=1.26 nf=1 mult=1 ad="'int((1+1)/2) * 1.26/1 * 0.29'" pd="'2*int((1+1)/2) * (1.26/1 + 0.29)'" as="'int((1+2)/2) * 1.26/1 * 0.29'" ps="'2*int((1+2)/2) * (1.26/1 + 0.29)'" nrd="'0.29 / 1.26'" nrs="'0.29 / 1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 1820 1620 1850 {}
C {devices/lab_pin.sym} 1620 1850 0 0 {name=l68 sig_type=std_logic lab=VSS}
N 1620 1730 1620 1790 {}
N 1580 1700 1580 1820 {}
N 1620 1760 1680 1760 {}
C {devices/lab_pin.sym} 1580 1700 0 1 {name=l69 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 1680 1760 0 0 {name=l70 sig_type=std_logic lab=SB0}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=MSJ0P L=0.15 W=2.52 nf=1 mult=1 ad="'int((1+1)/2) * 2.52/1 * 0.29'" pd="'2*int((1+1)/2) * (2.52/1 + 0.29)'" as="'int((1+2)/2) * 2.52/1 * 0.29'" ps="'2*int((1+2)/2) * (2.52/1 + 0.29)'" nrd="'0.29 / 2.52'" nrs="'0.29 / 2.52'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 2000 1620 1970 {}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2120 0 0 {name=MSJ0N L=0.15 W=1.26 nf=1 mult=1 ad="'int((1+1)/2) * 1.26/1 * 0.29'" pd="'2*int((1+1)/2) * (1.26/1 + 0.29)'" as="'int((1+2)/2) * 1.26/1 * 0.29'" ps="'2*int((1+2)/2) * (1.26/1 + 0.29)'" nrd="'0.29 / 1.26'" nrs="'0.29 / 1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 2120 1620 2150 {}
C {devices/lab_pin.sym} 1620 2150 0 0 {name=l72 sig_type=std_logic lab=VSS}
N 1620 2030 1620 2090 {}
N 1580 2000 1580 2120 {}
N 1620 2060 1680 2060 {}
C {devices/lab_pin.sym} 1580 2000 0 1 {name=l73 sig_type=std_logic lab=SB0}
C {devices/lab_pin.sym} 1680 2060 0 0 {name=l74 sig_type=std_logic lab=S0}
T {code buffers, static while the code holds} 1660 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2200 0 0 {name=MRU0 L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 2200 1620 2170 {}
C {devices/lab_pin.sym} 1620 2230 0 0 {name=l75 sig_type=std_logic lab=E0}
C {devices/lab_pin.sym} 1580 2200 0 1 {name=l76 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1620 2170 0 0 {name=l77 sig_type=std_logic lab=VDD}
T {1 reference unit, L=8 like the trim units} 1660 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2600 0 0 {name=MER0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2570 0 0 {name=l82 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1580 2600 0 1 {name=l83 sig_type=std_logic lab=TB0}
C {devices/lab_pin.sym} 1620 2630 0 0 {name=l84 sig_type=std_logic lab=E0}
C {devices/lab_pin.sym} 1620 2600 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {into the trip reference while the bit is clear} 1660 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2800 0 0 {name=MED0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2770 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 2800 0 1 {name=l87 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 1620 2830 0 0 {name=l88 sig_type=std_logic lab=E0}
C {devices/lab_pin.sym} 1620 2800 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {code bit 1} 2500 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MU1[1:0] L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2520 0 2520 -30 {}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l90 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} 2480 0 0 1 {name=l91 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {2 matched units, L=8 for matching} 2560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2520 600 2520 570 {}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 720 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2520 720 2520 750 {}
C {devices/lab_pin.sym} 2520 750 0 0 {name=l102 sig_type=std_logic lab=VSS}
N 2520 630 2520 690 {}
N 2480 600 2480 720 {}
N 2520 660 2580 660 {}
C {devices/lab_pin.sym} 2480 600 0 1 {name=l103 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 2580 660 0 0 {name=l104 sig_type=std_logic lab=TB1}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1100 0 0 {name=MNB1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1130 0 0 {name=l108 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2480 1100 0 1 {name=l109 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} 2520 1070 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 1100 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1500 0 0 {name=MND1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2520 1500 2520 1530 {}
C {devices/lab_pin.sym} 2520 1470 0 0 {name=l115 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2480 1500 0 1 {name=l116 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} 2520 1530 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1700 0 0 {name=MSI1P L=0.15 W=2.52 nf=1 mult=1 ad="'int((1+1)/2) * 2.52/1 * 0.29'" pd="'2*int((1+1)/2) * (2.52/1 + 0.29)'" as="'int((1+2)/2) * 2.52/1 * 0.29'" ps="'2*int((1+2)/2) * (2.52/1 + 0.29)'" nrd="'0.29 / 2.52'" nrs="'0.29 / 2.52'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2520 1700 2520 1670 {}
C {devices/lab_pin.sym} 2520 1670 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1820 0 0 {name=MSI1N L=0.15 W=1.26 nf=1 mult=1 ad="'int((1+1)/2) * 1.26/1 * 0.29'" pd="'2*int((1+1)/2) * (1.26/1 + 0.29)'" as="'int((1+2)/2) * 1.26/1 * 0.29'" ps="'2*int((1+2)/2) * (1.26/1 + 0.29)'" nrd="'0.29 / 1.26'" nrs="'0.29 / 1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2520 1820 2520 1850 {}
C {devices/lab_pin.sym} 2520 1850 0 0 {name=l119 sig_type=std_logic lab=VSS}
N 2520 1730 2520 1790 {}
N 2480 1700 2480 1820 {}
N 2520 1760 2580 1760 {}
C {devices/lab_pin.sym} 2480 1700 0 1 {name=l120 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2580 1760 0 0 {name=l121 sig_type=std_logic lab=SB1}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2000 0 0 {name=MSJ1P L=0.15 W=2.52 nf=1 mult=1 ad="'int((1+1)/2) * 2.52/1 * 0.29'" pd="'2*int((1+1)/2) * (2.52/1 + 0.29)'" as="'int((1+2)/2) * 2.52/1 * 0.29'" ps="'2*int((1+2)/2) * (2.52/1 + 0.29)'" nrd="'0.29 / 2.52'" nrs="'0.29 / 2.52'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2520 2000 2520 1970 {}
C {devices/lab_pin.sym} 2520 1970 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2120 0 0 {name=MSJ1N L=0.15 W=1.26 nf=1 mult=1 ad="'int((1+1)/2) * 1.26/1 * 0.29'" pd="'2*int((1+1)/2) * (1.26/1 + 0.29)'" as="'int((1+2)/2) * 1.26/1 * 0.29'" ps="'2*int((1+2)/2) * (1.26/1 + 0.29)'" nrd="'0.29 / 1.26'" nrs="'0.29 / 1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2520 2120 2520 2150 {}
C {devices/lab_pin.sym} 2520 2150 0 0 {name=l123 sig_type=std_logic lab=VSS}
N 2520 2030 2520 2090 {}
N 2480 2000 2480 2120 {}
N 2520 2060 2580 2060 {}
C {devices/lab_pin.sym} 2480 2000 0 1 {name=l124 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 2580 2060 0 0 {name=l125 sig_type=std_logic lab=S1}
T {code buffers, static while the code holds} 2560 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2200 0 0 {name=MRU1[1:0] L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2520 2200 2520 2170 {}
C {devices/lab_pin.sym} 2520 2230 0 0 {name=l126 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 2480 2200 0 1 {name=l127 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2520 2170 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {2 reference units, L=8 like the trim units} 2560 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 2600 0 0 {name=MER1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 2570 0 0 {name=l133 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2480 2600 0 1 {name=l134 sig_type=std_logic lab=TB1}
C {devices/lab_pin.sym} 2520 2630 0 0 {name=l135 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 2520 2600 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {into the trip reference while the bit is clear} 2560 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2800 0 0 {name=MED1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 2770 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 2800 0 1 {name=l138 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 2520 2830 0 0 {name=l139 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 2520 2800 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {code bit 2} 3400 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MU2[3:0] L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3420 0 3420 -30 {}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l141 sig_type=std_logic lab=U2}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l142 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l143 sig_type=std_logic lab=VDD}
T {4 matched units, L=8 for matching} 3460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 600 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3420 600 3420 570 {}
C {devices/lab_pin.sym} 3420 570 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 720 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3420 720 3420 750 {}
C {devices/lab_pin.sym} 3420 750 0 0 {name=l153 sig_type=std_logic lab=VSS}
N 3420 630 3420 690 {}
N 3380 600 3380 720 {}
N 3420 660 3480 660 {}
C {devices/lab_pin.sym} 3380 600 0 1 {name=l154 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 3480 660 0 0 {name=l155 sig_type=std_logic lab=TB2}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1100 0 0 {name=MNB2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1130 0 0 {name=l159 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 3380 1100 0 1 {name=l160 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} 3420 1070 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 1100 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1500 0 0 {name=MND2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3420 1500 3420 1530 {}
C {devices/lab_pin.sym} 3420 1470 0 0 {name=l166 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 3380 1500 0 1 {name=l167 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} 3420 1530 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1700 0 0 {name=MSI2P L=0.15 W=2.52 nf=1 mult=1 ad="'int((1+1)/2) * 2.52/1 * 0.29'" pd="'2*int((1+1)/2) * (2.52/1 + 0.29)'" as="'int((1+2)/2) * 2.52/1 * 0.29'" ps="'2*int((1+2)/2) * (2.52/1 + 0.29)'" nrd="'0.29 / 2.52'" nrs="'0.29 / 2.52'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3420 1700 3420 1670 {}
C {devices/lab_pin.sym} 3420 1670 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1820 0 0 {name=MSI2N L=0.15 W=1.26 nf=1 mult=1 ad="'int((1+1)/2) * 1.26/1 * 0.29'" pd="'2*int((1+1)/2) * (1.26/1 + 0.29)'" as="'int((1+2)/2) * 1.26/1 * 0.29'" ps="'2*int((1+2)/2) * (1.26/1 + 0.29)'" nrd="'0.29 / 1.26'" nrs="'0.29 / 1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3420 1820 3420 1850 {}
C {devices/lab_pin.sym} 3420 1850 0 0 {name=l170 sig_type=std_logic lab=VSS}
N 3420 1730 3420 1790 {}
N 3380 1700 3380 1820 {}
N 3420 1760 3480 1760 {}
C {devices/lab_pin.sym} 3380 1700 0 1 {name=l171 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 3480 1760 0 0 {name=l172 sig_type=std_logic lab=SB2}
C {sky130_fd_pr/pfet_01v8.sym} 3400 2000 0 0 {name=MSJ2P L=0.15 W=2.52 nf=1 mult=1 ad="'int((1+1)/2) * 2.52/1 * 0.29'" pd="'2*int((1+1)/2) * (2.52/1 + 0.29)'" as="'int((1+2)/2) * 2.52/1 * 0.29'" ps="'2*int((1+2)/2) * (2.52/1 + 0.29)'" nrd="'0.29 / 2.52'" nrs="'0.29 / 2.52'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3420 2000 3420 1970 {}
C {devices/lab_pin.sym} 3420 1970 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 2120 0 0 {name=MSJ2N L=0.15 W=1.26 nf=1 mult=1 ad="'int((1+1)/2) * 1.26/1 * 0.29'" pd="'2*int((1+1)/2) * (1.26/1 + 0.29)'" as="'int((1+2)/2) * 1.26/1 * 0.29'" ps="'2*int((1+2)/2) * (1.26/1 + 0.29)'" nrd="'0.29 / 1.26'" nrs="'0.29 / 1.26'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3420 2120 3420 2150 {}
C {devices/lab_pin.sym} 3420 2150 0 0 {name=l174 sig_type=std_logic lab=VSS}
N 3420 2030 3420 2090 {}
N 3380 2000 3380 2120 {}
N 3420 2060 3480 2060 {}
C {devices/lab_pin.sym} 3380 2000 0 1 {name=l175 sig_type=std_logic lab=SB2}
C {devices/lab_pin.sym} 3480 2060 0 0 {name=l176 sig_type=std_logic lab=S2}
T {code buffers, static while the code holds} 3460 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 2200 0 0 {name=MRU2[3:0] L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3420 2200 3420 2170 {}
C {devices/lab_pin.sym} 3420 2230 0 0 {name=l177 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 3380 2200 0 1 {name=l178 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 3420 2170 0 0 {name=l179 sig_type=std_logic lab=VDD}
T {4 reference units, L=8 like the trim units} 3460 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 2600 0 0 {name=MER2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 2570 0 0 {name=l184 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3380 2600 0 1 {name=l185 sig_type=std_logic lab=TB2}
C {devices/lab_pin.sym} 3420 2630 0 0 {name=l186 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 3420 2600 0 0 {name=l187 sig_type=std_logic lab=VSS}
T {into the trip reference while the bit is clear} 3460 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 2800 0 0 {name=MED2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 2770 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3380 2800 0 1 {name=l189 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 3420 2830 0 0 {name=l190 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 3420 2800 0 0 {name=l191 sig_type=std_logic lab=VSS}
T {code bit 3} 4300 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 0 0 0 {name=MU3[7:0] L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4320 0 4320 -30 {}
C {devices/lab_pin.sym} 4320 30 0 0 {name=l192 sig_type=std_logic lab=U3}
C {devices/lab_pin.sym} 4280 0 0 1 {name=l193 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 4320 -30 0 0 {name=l194 sig_type=std_logic lab=VDD}
T {8 matched units, L=8 for matching} 4360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 600 0 0 {name=MI3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4320 600 4320 570 {}
C {devices/lab_pin.sym} 4320 570 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4300 720 0 0 {name=MI3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4320 720 4320 750 {}
C {devices/lab_pin.sym} 4320 750 0 0 {name=l204 sig_type=std_logic lab=VSS}
N 4320 630 4320 690 {}
N 4280 600 4280 720 {}
N 4320 660 4380 660 {}
C {devices/lab_pin.sym} 4280 600 0 1 {name=l205 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 4380 660 0 0 {name=l206 sig_type=std_logic lab=TB3}
C {sky130_fd_pr/pfet_01v8.sym} 4300 1100 0 0 {name=MNB3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 1130 0 0 {name=l210 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 4280 1100 0 1 {name=l211 sig_type=std_logic lab=TB3}
C {devices/lab_pin.sym} 4320 1070 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4320 1100 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1500 0 0 {name=MND3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4320 1500 4320 1530 {}
C {devices/lab_pin.sym} 4320 1470 0 0 {name=l217 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 4280 1500 0 1 {name=l218 sig_type=std_logic lab=TB3}
C {devices/lab_pin.sym} 4320 1530 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4300 1700 0 0 {name=MSI3P L=0.15 W=2.52 nf=1 mult=1 ad="0.2436" pd="2.26" as="0.2436" ps="2.26" nrd="0.3452" nrs="0.3452" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4320 1700 4320 1670 {}
C {devices/lab_pin.sym} 4320 1670 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1820 0 0 {name=MSI3N L=0.15 W=1.26 nf=1 mult=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd="0.6905" nrs="0.6905" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4320 1820 4320 1850 {}
C {devices/lab_pin.sym} 4320 1850 0 0 {name=l221 sig_type=std_logic lab=VSS}
N 4320 1730 4320 1790 {}
N 4280 1700 4280 1820 {}
N 4320 1760 4380 1760 {}
C {devices/lab_pin.sym} 4280 1700 0 1 {name=l222 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 4380 1760 0 0 {name=l223 sig_type=std_logic lab=SB3}
C {sky130_fd_pr/pfet_01v8.sym} 4300 2000 0 0 {name=MSJ3P L=0.15 W=2.52 nf=1 mult=1 ad="0.2436" pd="2.26" as="0.2436" ps="2.26" nrd="0.3452" nrs="0.3452" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4320 2000 4320 1970 {}
C {devices/lab_pin.sym} 4320 1970 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4300 2120 0 0 {name=MSJ3N L=0.15 W=1.26 nf=1 mult=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd="0.6905" nrs="0.6905" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4320 2120 4320 2150 {}
C {devices/lab_pin.sym} 4320 2150 0 0 {name=l225 sig_type=std_logic lab=VSS}
N 4320 2030 4320 2090 {}
N 4280 2000 4280 2120 {}
N 4320 2060 4380 2060 {}
C {devices/lab_pin.sym} 4280 2000 0 1 {name=l226 sig_type=std_logic lab=SB3}
C {devices/lab_pin.sym} 4380 2060 0 0 {name=l227 sig_type=std_logic lab=S3}
T {code buffers, static while the code holds} 4360 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 2200 0 0 {name=MRU3[7:0] L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4320 2200 4320 2170 {}
C {devices/lab_pin.sym} 4320 2230 0 0 {name=l228 sig_type=std_logic lab=E3}
C {devices/lab_pin.sym} 4280 2200 0 1 {name=l229 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 4320 2170 0 0 {name=l230 sig_type=std_logic lab=VDD}
T {8 reference units, L=8 like the trim units} 4360 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 2600 0 0 {name=MER3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4320 2570 0 0 {name=l235 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 4280 2600 0 1 {name=l236 sig_type=std_logic lab=TB3}
C {devices/lab_pin.sym} 4320 2630 0 0 {name=l237 sig_type=std_logic lab=E3}
C {devices/lab_pin.sym} 4320 2600 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {into the trip reference while the bit is clear} 4360 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 2800 0 0 {name=MED3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 2770 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4280 2800 0 1 {name=l240 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 4320 2830 0 0 {name=l241 sig_type=std_logic lab=E3}
C {devices/lab_pin.sym} 4320 2800 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {code bit 4} 5200 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=MU4[15:0] L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5220 0 5220 -30 {}
C {devices/lab_pin.sym} 5220 30 0 0 {name=l243 sig_type=std_logic lab=U4}
C {devices/lab_pin.sym} 5180 0 0 1 {name=l244 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 5220 -30 0 0 {name=l245 sig_type=std_logic lab=VDD}
T {16 matched units, L=8 for matching} 5260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 600 0 0 {name=MI4P L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5220 600 5220 570 {}
C {devices/lab_pin.sym} 5220 570 0 0 {name=l254 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 720 0 0 {name=MI4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5220 720 5220 750 {}
C {devices/lab_pin.sym} 5220 750 0 0 {name=l255 sig_type=std_logic lab=VSS}
N 5220 630 5220 690 {}
N 5180 600 5180 720 {}
N 5220 660 5280 660 {}
C {devices/lab_pin.sym} 5180 600 0 1 {name=l256 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 5280 660 0 0 {name=l257 sig_type=std_logic lab=TB4}
C {sky130_fd_pr/pfet_01v8.sym} 5200 1100 0 0 {name=MNB4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 1130 0 0 {name=l261 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 5180 1100 0 1 {name=l262 sig_type=std_logic lab=TB4}
C {devices/lab_pin.sym} 5220 1070 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5220 1100 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1500 0 0 {name=MND4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5220 1500 5220 1530 {}
C {devices/lab_pin.sym} 5220 1470 0 0 {name=l268 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 5180 1500 0 1 {name=l269 sig_type=std_logic lab=TB4}
C {devices/lab_pin.sym} 5220 1530 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5200 1700 0 0 {name=MSI4P L=0.15 W=2.52 nf=1 mult=1 ad="0.2436" pd="2.26" as="0.2436" ps="2.26" nrd="0.3452" nrs="0.3452" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5220 1700 5220 1670 {}
C {devices/lab_pin.sym} 5220 1670 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1820 0 0 {name=MSI4N L=0.15 W=1.26 nf=1 mult=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd="0.6905" nrs="0.6905" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5220 1820 5220 1850 {}
C {devices/lab_pin.sym} 5220 1850 0 0 {name=l272 sig_type=std_logic lab=VSS}
N 5220 1730 5220 1790 {}
N 5180 1700 5180 1820 {}
N 5220 1760 5280 1760 {}
C {devices/lab_pin.sym} 5180 1700 0 1 {name=l273 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 5280 1760 0 0 {name=l274 sig_type=std_logic lab=SB4}
C {sky130_fd_pr/pfet_01v8.sym} 5200 2000 0 0 {name=MSJ4P L=0.15 W=2.52 nf=1 mult=1 ad="0.2436" pd="2.26" as="0.2436" ps="2.26" nrd="0.3452" nrs="0.3452" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5220 2000 5220 1970 {}
C {devices/lab_pin.sym} 5220 1970 0 0 {name=l275 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 2120 0 0 {name=MSJ4N L=0.15 W=1.26 nf=1 mult=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd="0.6905" nrs="0.6905" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5220 2120 5220 2150 {}
C {devices/lab_pin.sym} 5220 2150 0 0 {name=l276 sig_type=std_logic lab=VSS}
N 5220 2030 5220 2090 {}
N 5180 2000 5180 2120 {}
N 5220 2060 5280 2060 {}
C {devices/lab_pin.sym} 5180 2000 0 1 {name=l277 sig_type=std_logic lab=SB4}
C {devices/lab_pin.sym} 5280 2060 0 0 {name=l278 sig_type=std_logic lab=S4}
T {code buffers, static while the code holds} 5260 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 2200 0 0 {name=MRU4[15:0] L=8 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5220 2200 5220 2170 {}
C {devices/lab_pin.sym} 5220 2230 0 0 {name=l279 sig_type=std_logic lab=E4}
C {devices/lab_pin.sym} 5180 2200 0 1 {name=l280 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 5220 2170 0 0 {name=l281 sig_type=std_logic lab=VDD}
T {16 reference units, L=8 like the trim units} 5260 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 2600 0 0 {name=MER4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5220 2570 0 0 {name=l286 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 5180 2600 0 1 {name=l287 sig_type=std_logic lab=TB4}
C {devices/lab_pin.sym} 5220 2630 0 0 {name=l288 sig_type=std_logic lab=E4}
C {devices/lab_pin.sym} 5220 2600 0 0 {name=l289 sig_type=std_logic lab=VSS}
T {into the trip reference while the bit is clear} 5260 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 2800 0 0 {name=MED4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 2770 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5180 2800 0 1 {name=l291 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 5220 2830 0 0 {name=l292 sig_type=std_logic lab=E4}
C {devices/lab_pin.sym} 5220 2800 0 0 {name=l293 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MCB L=0.5 W=4 nf=1 mult=1 ad="'int((1+1)/2) * 4/1 * 0.29'" pd="'2*int((1+1)/2) * (4/1 + 0.29)'" as="'int((1+2)/2) * 4/1 * 0.29'" ps="'2*int((1+2)/2) * (4/1 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l298 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} -20 -600 0 1 {name=l299 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l300 sig_type=std_logic lab=UR}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l301 sig_type=std_logic lab=VDD}
T {ramp cascode, low-threshold on the units' own gate line: the base line UB and every steered group line stay about 0.5 V below VDD, so the units stay saturated and only this drain rides the ramp; 4 um for the base and trim current} 60 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MSR0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l322 sig_type=std_logic lab=UB}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l323 sig_type=std_logic lab=SB0}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l324 sig_type=std_logic lab=U0}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l325 sig_type=std_logic lab=VDD}
T {steering switch on the group line, which the cascodes hold still, so no switch node rides the ramp} 1660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MSD0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l326 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l327 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l328 sig_type=std_logic lab=U0}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l329 sig_type=std_logic lab=VDD}
T {to the dump cascode while the bit is clear} 1660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=MSR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l330 sig_type=std_logic lab=UB}
C {devices/lab_pin.sym} 2480 200 0 1 {name=l331 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l332 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l333 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=MSD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l334 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 2480 400 0 1 {name=l335 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l336 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l337 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 200 0 0 {name=MSR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 230 0 0 {name=l338 sig_type=std_logic lab=UB}
C {devices/lab_pin.sym} 3380 200 0 1 {name=l339 sig_type=std_logic lab=SB2}
C {devices/lab_pin.sym} 3420 170 0 0 {name=l340 sig_type=std_logic lab=U2}
C {devices/lab_pin.sym} 3420 200 0 0 {name=l341 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 400 0 0 {name=MSD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 430 0 0 {name=l342 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 3380 400 0 1 {name=l343 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 3420 370 0 0 {name=l344 sig_type=std_logic lab=U2}
C {devices/lab_pin.sym} 3420 400 0 0 {name=l345 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4300 200 0 0 {name=MSR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 230 0 0 {name=l346 sig_type=std_logic lab=UB}
C {devices/lab_pin.sym} 4280 200 0 1 {name=l347 sig_type=std_logic lab=SB3}
C {devices/lab_pin.sym} 4320 170 0 0 {name=l348 sig_type=std_logic lab=U3}
C {devices/lab_pin.sym} 4320 200 0 0 {name=l349 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4300 400 0 0 {name=MSD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 430 0 0 {name=l350 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 4280 400 0 1 {name=l351 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 4320 370 0 0 {name=l352 sig_type=std_logic lab=U3}
C {devices/lab_pin.sym} 4320 400 0 0 {name=l353 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 200 0 0 {name=MSR4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 230 0 0 {name=l354 sig_type=std_logic lab=UB}
C {devices/lab_pin.sym} 5180 200 0 1 {name=l355 sig_type=std_logic lab=SB4}
C {devices/lab_pin.sym} 5220 170 0 0 {name=l356 sig_type=std_logic lab=U4}
C {devices/lab_pin.sym} 5220 200 0 0 {name=l357 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 400 0 0 {name=MSD4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 430 0 0 {name=l358 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 5180 400 0 1 {name=l359 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 5220 370 0 0 {name=l360 sig_type=std_logic lab=U4}
C {devices/lab_pin.sym} 5220 400 0 0 {name=l361 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MCD L=0.5 W=4 nf=1 mult=1 ad="'int((1+1)/2) * 4/1 * 0.29'" pd="'2*int((1+1)/2) * (4/1 + 0.29)'" as="'int((1+2)/2) * 4/1 * 0.29'" ps="'2*int((1+2)/2) * (4/1 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l366 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} -20 -300 0 1 {name=l367 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l368 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l369 sig_type=std_logic lab=VDD}
T {dump cascode: holds UD near the level of UB, so a group line stays put when its bit changes; 4 um like the ramp cascode, since it takes the base current too while idle} 60 -350 0 0 0.2 0.2 {}
T {run steering} 400 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MSRUN L=0.15 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 0 {name=l370 sig_type=std_logic lab=UB}
C {devices/lab_pin.sym} 380 -700 0 1 {name=l371 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 420 -670 0 0 {name=l372 sig_type=std_logic lab=UR}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l373 sig_type=std_logic lab=VDD}
T {base line to the ramp cascode while the ramp runs} 460 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MSIDLE L=0.15 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l374 sig_type=std_logic lab=UB}
C {devices/lab_pin.sym} 780 -700 0 1 {name=l375 sig_type=std_logic lab=RUNL}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l376 sig_type=std_logic lab=UD}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l377 sig_type=std_logic lab=VDD}
T {base line to the dump while idle, so no unit current sinks through the discharge and hold switches and the idle ramp sits at VSS} 860 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MSIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l378 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -700 0 1 {name=l379 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l380 sig_type=std_logic lab=RUNL}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l381 sig_type=std_logic lab=VDD}
T {local inverter for the idle switch, so the run gate line of the hold release carries no extra load} 1260 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=MSIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l382 sig_type=std_logic lab=RUNL}
C {devices/lab_pin.sym} 1180 -500 0 1 {name=l383 sig_type=std_logic lab=GATEB}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l384 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l385 sig_type=std_logic lab=VSS}
