* cells of a noise case: a drawn core, a bias schematic and the macro around them
.subckt core VDD VSS RAMP VREF PBIAS
X0 net_1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=31
X1 net_1 vref VSS sky130_fd_pr__res_high_po_0p35
+ l=31
X2 RAMP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
Cw1 RAMP VSS 1.8e-14
.ends core

.subckt divider A B VSS
XRD A B VSS sky130_fd_pr__res_high_po_0p69 L=5 mult=1 m=1
.ends divider

.subckt bias VDD VSS PBIAS NBIAS
XR1 RMID S2 VSS sky130_fd_pr__res_high_po_0p35 L=1 mult=1 m=1
XR2 VSS RMID VSS sky130_fd_pr__res_generic_nd W=0.42 L=300 mult=1 m=1
XDIV RMID PBIAS VSS divider
.ends bias

.subckt snipad VDD VSS RAMP VREF
xbias VDD VSS PBIAS NBIAS bias
xcore VDD VSS RAMP VREF PBIAS core
.ends snipad
