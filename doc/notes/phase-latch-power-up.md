# Phase latch at power-up

The recharge phase latch in reset_pulse powered up set at every corner. While the bias is down, the hold-off comparator's output sits low and its Schmitt trigger drives TRIP to about half the supply, which sets the latch during the first volts of the supply ramp. The latch can only be cleared by the reset ramp, which has no current until the bias starts, so MR stayed on from about 5 to 8.5 us of a 10 us ramp at ss_cold (3.5 to 7.5 us at tt, 2.5 to 6.5 us at ff_hot).

The latch is now held clear until the bias runs. A bias detector in reset_pulse compares a PMOS on PBIAS (MBDP) with a long NMOS on the same line (MBDN). While the bias is down, PBIAS sits within a few tens of mV of VDD, so the NMOS wins and BOK is low. Once the bias runs, PBIAS is 1.1 to 1.2 V below VDD at every corner and the PMOS wins by a wide margin. BOK low forces PHASEB high through MBKP and breaks the set path at MBKN, so the pixel can neither quench nor recharge before the hold-off has a current. The detector draws 0.58 uA at ff_hot, where PBIAS sits highest, and the idle current at tt is unchanged at 17.3 uA.

With the change, MR stays off once VDD is above 1 V for supply ramps of 1, 10 and 50 us at ss_cold, and from about 0.7 V for the 10 us ramp. The start-up bench checks that MR is off and the hold-off ramp idle from the moment the bias has settled, and prints the time for which MR is on once VDD is above 1 V (recharge_on_us) and the time for which the pixel is not armed (unarmed_ramp_us).
