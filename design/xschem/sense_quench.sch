v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RQ1 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=RQA}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {quench resistor, four 80 um segments give about 300 kOhm so VDD/Rq stays under 8 uA} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=RQ2 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l4 sig_type=std_logic lab=RQA}
C {devices/lab_pin.sym} 0 230 0 0 {name=l5 sig_type=std_logic lab=RQB}
C {devices/lab_pin.sym} -20 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {quench resistor segment} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RQ3 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l7 sig_type=std_logic lab=RQB}
C {devices/lab_pin.sym} 0 430 0 0 {name=l8 sig_type=std_logic lab=RQC}
C {devices/lab_pin.sym} -20 400 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {quench resistor segment} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=RQ4 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l10 sig_type=std_logic lab=RQC}
C {devices/lab_pin.sym} 0 630 0 0 {name=l11 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -20 600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {quench resistor segment} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MQ L=0.15 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l13 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -20 800 0 1 {name=l14 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 830 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {quench clamp, under 700 Ohm at ss_cold so 8 uA leaves under 5 mV} 50 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MR L=0.15 W=8 nf=1 mult=1 ad="'int((1+1)/2) * 8/1 * 0.29'" pd="'2*int((1+1)/2) * (8/1 + 0.29)'" as="'int((1+2)/2) * 8/1 * 0.29'" ps="'2*int((1+2)/2) * (8/1 + 0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l17 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l18 sig_type=std_logic lab=RCHB}
C {devices/lab_pin.sym} 20 970 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {recharge, 150 fF to 90% in 0.5 ns at ss_cold and overpowers MINJ} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MINJ L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l21 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l22 sig_type=std_logic lab=INJG}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {test injection, about 0.6 mA pulls the node past the inverter within 0.3 ns, gated by the injection latch} 50 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MSP L=0.15 W=6 nf=1 mult=1 ad="'int((1+1)/2) * 6/1 * 0.29'" pd="'2*int((1+1)/2) * (6/1 + 0.29)'" as="'int((1+2)/2) * 6/1 * 0.29'" ps="'2*int((1+2)/2) * (6/1 + 0.29)'" nrd="'0.29 / 6'" nrs="'0.29 / 6'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l25 sig_type=std_logic lab=DETL}
C {devices/lab_pin.sym} -20 1400 0 1 {name=l26 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {sense inverter, trip near mid-supply} 50 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSN L=0.15 W=3 nf=1 mult=1 ad="'int((1+1)/2) * 3/1 * 0.29'" pd="'2*int((1+1)/2) * (3/1 + 0.29)'" as="'int((1+2)/2) * 3/1 * 0.29'" ps="'2*int((1+2)/2) * (3/1 + 0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l29 sig_type=std_logic lab=DETL}
C {devices/lab_pin.sym} 380 0 0 1 {name=l30 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 420 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {sense inverter, loaded only by the local gates: quench, output and injection} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MG1P1 L=0.15 W=2.52 nf=1 mult=1 ad="'int((1+1)/2) * 2.52/1 * 0.29'" pd="'2*int((1+1)/2) * (2.52/1 + 0.29)'" as="'int((1+2)/2) * 2.52/1 * 0.29'" ps="'2*int((1+2)/2) * (2.52/1 + 0.29)'" nrd="'0.29 / 2.52'" nrs="'0.29 / 2.52'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l33 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 200 0 1 {name=l34 sig_type=std_logic lab=DETL}
C {devices/lab_pin.sym} 420 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {quench gate nand of detl, phaseb and rchb} 450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MG1P2 L=0.15 W=2.52 nf=1 mult=1 ad="'int((1+1)/2) * 2.52/1 * 0.29'" pd="'2*int((1+1)/2) * (2.52/1 + 0.29)'" as="'int((1+2)/2) * 2.52/1 * 0.29'" ps="'2*int((1+2)/2) * (2.52/1 + 0.29)'" nrd="'0.29 / 2.52'" nrs="'0.29 / 2.52'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l37 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 400 0 1 {name=l38 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} 420 370 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {quench gate nand} 450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MG1P3 L=0.15 W=2.52 nf=1 mult=1 ad="'int((1+1)/2) * 2.52/1 * 0.29'" pd="'2*int((1+1)/2) * (2.52/1 + 0.29)'" as="'int((1+2)/2) * 2.52/1 * 0.29'" ps="'2*int((1+2)/2) * (2.52/1 + 0.29)'" nrd="'0.29 / 2.52'" nrs="'0.29 / 2.52'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l41 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 600 0 1 {name=l42 sig_type=std_logic lab=RCHB}
C {devices/lab_pin.sym} 420 570 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 600 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {quench gate nand} 450 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MG1N1 L=0.15 W=3.78 nf=1 mult=1 ad="'int((1+1)/2) * 3.78/1 * 0.29'" pd="'2*int((1+1)/2) * (3.78/1 + 0.29)'" as="'int((1+2)/2) * 3.78/1 * 0.29'" ps="'2*int((1+2)/2) * (3.78/1 + 0.29)'" nrd="'0.29 / 3.78'" nrs="'0.29 / 3.78'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l45 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 800 0 1 {name=l46 sig_type=std_logic lab=DETL}
C {devices/lab_pin.sym} 420 830 0 0 {name=l47 sig_type=std_logic lab=G1A}
C {devices/lab_pin.sym} 420 800 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {three in series, so three times wider; wide for the drawn QB wiring} 450 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MG1N2 L=0.15 W=3.78 nf=1 mult=1 ad="'int((1+1)/2) * 3.78/1 * 0.29'" pd="'2*int((1+1)/2) * (3.78/1 + 0.29)'" as="'int((1+2)/2) * 3.78/1 * 0.29'" ps="'2*int((1+2)/2) * (3.78/1 + 0.29)'" nrd="'0.29 / 3.78'" nrs="'0.29 / 3.78'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l49 sig_type=std_logic lab=G1A}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l50 sig_type=std_logic lab=PHASEB}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l51 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {quench gate nand} 450 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MG1N3 L=0.15 W=3.78 nf=1 mult=1 ad="'int((1+1)/2) * 3.78/1 * 0.29'" pd="'2*int((1+1)/2) * (3.78/1 + 0.29)'" as="'int((1+2)/2) * 3.78/1 * 0.29'" ps="'2*int((1+2)/2) * (3.78/1 + 0.29)'" nrd="'0.29 / 3.78'" nrs="'0.29 / 3.78'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l53 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l54 sig_type=std_logic lab=RCHB}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {quench gate nand} 450 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MQDP L=0.15 W=4 nf=1 mult=1 ad="'int((1+1)/2) * 4/1 * 0.29'" pd="'2*int((1+1)/2) * (4/1 + 0.29)'" as="'int((1+2)/2) * 4/1 * 0.29'" ps="'2*int((1+2)/2) * (4/1 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l57 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 380 1400 0 1 {name=l58 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {quench driver into the MQ gate} 450 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MQDN L=0.15 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l61 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 780 0 0 1 {name=l62 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {quench driver} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MG2P1 L=0.15 W=3.36 nf=1 mult=1 ad="'int((1+1)/2) * 3.36/1 * 0.29'" pd="'2*int((1+1)/2) * (3.36/1 + 0.29)'" as="'int((1+2)/2) * 3.36/1 * 0.29'" ps="'2*int((1+2)/2) * (3.36/1 + 0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l65 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 780 200 0 1 {name=l66 sig_type=std_logic lab=PHASE}
C {devices/lab_pin.sym} 820 170 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 200 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {recharge gate nand of phase and qb, so MR waits for MQ to let go} 850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MG2P2 L=0.15 W=3.36 nf=1 mult=1 ad="'int((1+1)/2) * 3.36/1 * 0.29'" pd="'2*int((1+1)/2) * (3.36/1 + 0.29)'" as="'int((1+2)/2) * 3.36/1 * 0.29'" ps="'2*int((1+2)/2) * (3.36/1 + 0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l69 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 780 400 0 1 {name=l70 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 820 370 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {recharge gate nand} 850 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MG2N1 L=0.15 W=3.36 nf=1 mult=1 ad="'int((1+1)/2) * 3.36/1 * 0.29'" pd="'2*int((1+1)/2) * (3.36/1 + 0.29)'" as="'int((1+2)/2) * 3.36/1 * 0.29'" ps="'2*int((1+2)/2) * (3.36/1 + 0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l73 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 780 600 0 1 {name=l74 sig_type=std_logic lab=PHASE}
C {devices/lab_pin.sym} 820 630 0 0 {name=l75 sig_type=std_logic lab=G2A}
C {devices/lab_pin.sym} 820 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {two in series} 850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MG2N2 L=0.15 W=3.36 nf=1 mult=1 ad="'int((1+1)/2) * 3.36/1 * 0.29'" pd="'2*int((1+1)/2) * (3.36/1 + 0.29)'" as="'int((1+2)/2) * 3.36/1 * 0.29'" ps="'2*int((1+2)/2) * (3.36/1 + 0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l77 sig_type=std_logic lab=G2A}
C {devices/lab_pin.sym} 780 800 0 1 {name=l78 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 820 830 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 800 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {recharge gate nand} 850 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MRBP L=0.15 W=3.36 nf=1 mult=1 ad="'int((1+1)/2) * 3.36/1 * 0.29'" pd="'2*int((1+1)/2) * (3.36/1 + 0.29)'" as="'int((1+2)/2) * 3.36/1 * 0.29'" ps="'2*int((1+2)/2) * (3.36/1 + 0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l81 sig_type=std_logic lab=RCH}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l82 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {recharge buffer} 850 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MRBN L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l85 sig_type=std_logic lab=RCH}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l86 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {recharge buffer} 850 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MRDP L=0.15 W=4 nf=1 mult=1 ad="'int((1+1)/2) * 4/1 * 0.29'" pd="'2*int((1+1)/2) * (4/1 + 0.29)'" as="'int((1+2)/2) * 4/1 * 0.29'" ps="'2*int((1+2)/2) * (4/1 + 0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l89 sig_type=std_logic lab=RCHB}
C {devices/lab_pin.sym} 780 1400 0 1 {name=l90 sig_type=std_logic lab=RCH}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {MR gate driver} 850 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRDN L=0.15 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l93 sig_type=std_logic lab=RCHB}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l94 sig_type=std_logic lab=RCH}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {MR gate driver} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MO1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l97 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l98 sig_type=std_logic lab=DETL}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {output buffer first stage} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MO1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l101 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l102 sig_type=std_logic lab=DETL}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {output buffer first stage} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MO2P L=0.15 W=2 nf=1 mult=1 ad="'int((1+1)/2) * 2/1 * 0.29'" pd="'2*int((1+1)/2) * (2/1 + 0.29)'" as="'int((1+2)/2) * 2/1 * 0.29'" ps="'2*int((1+2)/2) * (2/1 + 0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l105 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l106 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {output buffer drives the pad-side buffer} 1250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MO2N L=0.15 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l109 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1180 800 0 1 {name=l110 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {output buffer} 1250 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MJN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((1+1)/2) * 1.5/1 * 0.29'" pd="'2*int((1+1)/2) * (1.5/1 + 0.29)'" as="'int((1+2)/2) * 1.5/1 * 0.29'" ps="'2*int((1+2)/2) * (1.5/1 + 0.29)'" nrd="'0.29 / 1.5'" nrs="'0.29 / 1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l500 sig_type=std_logic lab=JN1}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l501 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l502 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l503 sig_type=std_logic lab=VSS}
T {injection latch, set by inj once MR has let go and det is low} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MJN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((1+1)/2) * 1.5/1 * 0.29'" pd="'2*int((1+1)/2) * (1.5/1 + 0.29)'" as="'int((1+2)/2) * 1.5/1 * 0.29'" ps="'2*int((1+2)/2) * (1.5/1 + 0.29)'" nrd="'0.29 / 1.5'" nrs="'0.29 / 1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l504 sig_type=std_logic lab=JN2}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l505 sig_type=std_logic lab=RCHB}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l506 sig_type=std_logic lab=JN1}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l507 sig_type=std_logic lab=VSS}
T {injection latch set} 1650 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MJN3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((1+1)/2) * 1.5/1 * 0.29'" pd="'2*int((1+1)/2) * (1.5/1 + 0.29)'" as="'int((1+2)/2) * 1.5/1 * 0.29'" ps="'2*int((1+2)/2) * (1.5/1 + 0.29)'" nrd="'0.29 / 1.5'" nrs="'0.29 / 1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l508 sig_type=std_logic lab=INJGB}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l509 sig_type=std_logic lab=INJ}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l510 sig_type=std_logic lab=JN2}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l511 sig_type=std_logic lab=VSS}
T {injection latch set} 1650 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MJN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((1+1)/2) * 0.42/1 * 0.29'" pd="'2*int((1+1)/2) * (0.42/1 + 0.29)'" as="'int((1+2)/2) * 0.42/1 * 0.29'" ps="'2*int((1+2)/2) * (0.42/1 + 0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l512 sig_type=std_logic lab=INJGB}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l513 sig_type=std_logic lab=INJG}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l514 sig_type=std_logic lab=JN1}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l515 sig_type=std_logic lab=VSS}
T {injection latch hold until det rises} 1650 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MJP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l516 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l517 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l518 sig_type=std_logic lab=INJGB}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l519 sig_type=std_logic lab=VDD}
T {injection latch cleared by det} 1650 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MJP2 L=0.15 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l520 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1400 0 1 {name=l521 sig_type=std_logic lab=INJ}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l522 sig_type=std_logic lab=JP}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l523 sig_type=std_logic lab=VDD}
T {injection latch} 1650 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MJP3 L=0.15 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l524 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l525 sig_type=std_logic lab=RCHB}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l526 sig_type=std_logic lab=JP}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l527 sig_type=std_logic lab=VDD}
T {injection latch} 2050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MJP4 L=0.15 W=1 nf=1 mult=1 ad="'int((1+1)/2) * 1/1 * 0.29'" pd="'2*int((1+1)/2) * (1/1 + 0.29)'" as="'int((1+2)/2) * 1/1 * 0.29'" ps="'2*int((1+2)/2) * (1/1 + 0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l528 sig_type=std_logic lab=JP}
C {devices/lab_pin.sym} 1980 200 0 1 {name=l529 sig_type=std_logic lab=INJG}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l530 sig_type=std_logic lab=INJGB}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l531 sig_type=std_logic lab=VDD}
T {injection latch} 2050 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MJIP L=0.15 W=1.5 nf=1 mult=1 ad="'int((1+1)/2) * 1.5/1 * 0.29'" pd="'2*int((1+1)/2) * (1.5/1 + 0.29)'" as="'int((1+2)/2) * 1.5/1 * 0.29'" ps="'2*int((1+2)/2) * (1.5/1 + 0.29)'" nrd="'0.29 / 1.5'" nrs="'0.29 / 1.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l532 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 400 0 1 {name=l533 sig_type=std_logic lab=INJGB}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l534 sig_type=std_logic lab=INJG}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l535 sig_type=std_logic lab=VDD}
T {injection gate driver} 2050 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MJIN L=0.15 W=1.5 nf=1 mult=1 ad="'int((1+1)/2) * 1.5/1 * 0.29'" pd="'2*int((1+1)/2) * (1.5/1 + 0.29)'" as="'int((1+2)/2) * 1.5/1 * 0.29'" ps="'2*int((1+2)/2) * (1.5/1 + 0.29)'" nrd="'0.29 / 1.5'" nrs="'0.29 / 1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l536 sig_type=std_logic lab=INJG}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l537 sig_type=std_logic lab=INJGB}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l538 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l539 sig_type=std_logic lab=VSS}
T {injection gate driver} 2050 580 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=SENSE}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=INJ}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=PHASE}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=PHASEB}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=DET}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=OUT}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=RCHB}
C {devices/opin.sym} -300 360 0 0 {name=p10 lab=Q}
T {sense node, quench and recharge switches, quench gate and output buffer} -300 -200 0 0 0.3 0.3 {}
T {once set, an injection runs until det rises, so releasing inj in mid pull-down can not strand the sense node} -300 -230 0 0 0.3 0.3 {}
T {DET buffer: the hold-off start leaves on its own driver, so the quench path does not carry the DET wiring} 1600 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -900 0 0 {name=MDAP L=0.15 W=1.68 nf=1 mult=1 ad="'int((1+1)/2) * 1.68/1 * 0.29'" pd="'2*int((1+1)/2) * (1.68/1 + 0.29)'" as="'int((1+2)/2) * 1.68/1 * 0.29'" ps="'2*int((1+2)/2) * (1.68/1 + 0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -870 0 0 {name=l540 sig_type=std_logic lab=DETA}
C {devices/lab_pin.sym} 1580 -900 0 1 {name=l541 sig_type=std_logic lab=DETL}
C {devices/lab_pin.sym} 1620 -930 0 0 {name=l542 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -900 0 0 {name=l543 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -780 0 0 {name=MDAN L=0.15 W=0.84 nf=1 mult=1 ad="'int((1+1)/2) * 0.84/1 * 0.29'" pd="'2*int((1+1)/2) * (0.84/1 + 0.29)'" as="'int((1+2)/2) * 0.84/1 * 0.29'" ps="'2*int((1+2)/2) * (0.84/1 + 0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -810 0 0 {name=l544 sig_type=std_logic lab=DETA}
C {devices/lab_pin.sym} 1580 -780 0 1 {name=l545 sig_type=std_logic lab=DETL}
C {devices/lab_pin.sym} 1620 -750 0 0 {name=l546 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -780 0 0 {name=l547 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -900 0 0 {name=MDBP L=0.15 W=6.72 nf=1 mult=1 ad="'int((1+1)/2) * 6.72/1 * 0.29'" pd="'2*int((1+1)/2) * (6.72/1 + 0.29)'" as="'int((1+2)/2) * 6.72/1 * 0.29'" ps="'2*int((1+2)/2) * (6.72/1 + 0.29)'" nrd="'0.29 / 6.72'" nrs="'0.29 / 6.72'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -870 0 0 {name=l548 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1980 -900 0 1 {name=l549 sig_type=std_logic lab=DETA}
C {devices/lab_pin.sym} 2020 -930 0 0 {name=l550 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -900 0 0 {name=l551 sig_type=std_logic lab=VDD}
T {drives DET and its wiring to the hold-off} 2060 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -780 0 0 {name=MDBN L=0.15 W=3.36 nf=1 mult=1 ad="'int((1+1)/2) * 3.36/1 * 0.29'" pd="'2*int((1+1)/2) * (3.36/1 + 0.29)'" as="'int((1+2)/2) * 3.36/1 * 0.29'" ps="'2*int((1+2)/2) * (3.36/1 + 0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -810 0 0 {name=l552 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1980 -780 0 1 {name=l553 sig_type=std_logic lab=DETA}
C {devices/lab_pin.sym} 2020 -750 0 0 {name=l554 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -780 0 0 {name=l555 sig_type=std_logic lab=VSS}
