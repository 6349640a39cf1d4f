# Start-up settling band

The start-up bench first judged the bias against a 2% band around the mean of its last microsecond, 5 us after the ramp. At ss_cold the trip reference VREF still fell from 0.757 to 0.741 V over those 5 us, so the band was centred on a value that was itself 0.6% off, and the bench passed at 0.03 us while VREF was 1.3% from its end.

The record now runs 30 us past the end of the 10 us ramp. The final value is the mean of VREF over the last microsecond, and the bench fails unless it agrees with the mean 10 us earlier to within 0.1%. The bias counts as settled once VREF stays within 1% of that final value. The figure armed_us is the later of that time and the time from which the pixel stays armed (SENSE above 90% of VDD, OUT below 10%, MR off and the hold-off ramp below 50 mV), both counted from the end of the ramp. The bench also fails if a code or injection input rises more than 0.1 V above the ramping supply.
