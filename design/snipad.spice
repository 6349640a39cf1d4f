* snipad-aq macro

.subckt snipad VDD VSS SENSE OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 INJ
xbias VDD VSS PBIAS NBIAS bias
xcore VDD VSS SENSE OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 INJ PBIAS NBIAS core
.ends snipad
