# Fixture code levels

The fixture drives TRIM and INJ through kit inverters whose inputs now ride the supply node, so that the start-up bench sees them rise with VDD. The first form wrote each input as `v = {1 - bit} * v(vdd)`. ngspice put the value of the braces into the expression without parentheses, so a code bit of 1 gave `1 - 1 * v(vdd)`, -0.8 V at 1.8 V, and a bit of 0 gave `1 - 0 * v(vdd)`, a fixed 1.0 V. The -0.8 V input still read as low, but the 1.0 V input sat near the inverter's threshold, so the TRIM lines of clear bits were neither high nor low. It showed as `xfix.c4 = -0.8` in an operating-point listing of a code-16 run.

The braces are now wrapped in parentheses, `v = ({1 - bit}) * v(vdd)`, and the operating point of a code-11 reset run shows 0 V and 1.8 V on the inverter inputs as the code asks. Runs made with the first form, over about 20 minutes of design work, were repeated.
