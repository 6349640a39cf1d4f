* snipad-aq core: the drawn block

.subckt core VDD VSS SENSE OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 INJ PBIAS NBIAS

* sense node, quench, recharge, injection and output
xsense VDD VSS SENSE INJ PHASE PHASEB DET OUT RCHB Q sense_quench

* hold-off ramp, its trim current and trip
xtrim VDD VSS PBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RAMP VREF GATEB trim_dac
xhold VDD VSS PBIAS NBIAS DET PHASEB GATEB RAMP VREF CMPB holdoff
xhold_trigger VDD VSS CMPB TRIP schmitt

* recharge phase and reset ramp
xreset VDD VSS PBIAS TRIP RDB PHASE PHASEB RESET_RAMP reset_pulse
xreset_trigger VDD VSS RESET_RAMP RDB schmitt

.ends core
