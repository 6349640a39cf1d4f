# Hold-off jitter

The hold-off time varies from one detection to the next by the noise of the ramp current, integrated on the ramp capacitor, and by the noise of the trip comparator and its reference, divided by the ramp's slope. ngspice's devices make no noise in a transient, so the jitter bench (benches/jitter.py) estimates it from small-signal noise analyses (.noise) at a DC point of the pixel held in its hold-off. Every figure below is such an estimate, not a simulated spread. The model imports the same estimate through `holdoff_jitter(run, code)`, which returns the rms jitter of one hold-off in ns with its parts.

## DC point at the trip

The bench first runs one photon at the untrimmed code. From that transient it takes the slope of the ramp, the fall of CMPB through VDD/2, and every node voltage at the last sample before CMPB leaves VDD, which seed the operating points that follow.

A bench source (vhold) then holds RAMP, a measurement fixture of this noise bench and no part of the IP. It stands in for the charge of the ramp capacitor, so the pixel keeps a DC state in its hold-off: SENSE clamped, DET high, GATEB low and the comparator's tail on. That state exists only while the comparator has not tripped. Above the trip the Schmitt trigger sets the phase latch and the hold-off has no DC solution, so Newton fails there. The bench sets ngspice's transient fallback to 100 ps (`optran 1 0 0 10p 100p 0`) so that such a failure costs little, reads the failure from ngspice's output, and never uses the fallback's result. A bisection over the held level, at most 24 steps between 0.2 V below and 0.1 V above the ramp's level in the seeding sample, finds the level at which CMPB lies between 0.35 and 0.65 of VDD. This static trip lies below VREF, because the second stage turns on before the input pair balances (55 mV at tt, 26 mV at ss_cold and 130 mV at ff_hot). In the transient, CMPB falls 2.8 to 3.4 ns after the ramp passes the static trip level. This time is the decision delay used below.

Every analysis after the search (op, ac and the three noise runs) fails unless Newton converged, and the held pixel must show SENSE, GATEB, TRIP and PHASE below 10% of VDD, DET above 90% and a positive current into the source.

## Noise integrals

| Part | Noise analysis | Integral |
|---|---|---|
| trip | `noise v(xpix.xcore.cmpb) vhold`, input-referred density at RAMP | power from 1 kHz to 1/(2 t_d), t_d the decision delay |
| ramp | `noise v(probe) vhold`, probe a CCVS of 1 V/A on the source current | charge variance over the ramp time T, divided by the ramp current |
| reset | none | kT/C of the ramp node when the hold switch lets go |
| coherent band | `noise v(combo) vhold`, combo = v(CMPB)/H0 + (T/C) i(vhold) | power from 1 kHz to the top of the flat band |

The first stage of the comparator integrates the difference of its pair currents on its output node until the second stage turns, so its input noise is averaged over the decision delay. A boxcar average over t_d has an equivalent noise bandwidth of 1/(2 t_d), 150 to 180 MHz here. The small-signal response at the static trip point has a bandwidth of about 4 MHz at a gain of 400 to 1200, but the comparator never settles to that gain while the ramp passes, so that band is printed for reference and not used.

For a one-sided current density S_i(f), the charge collected over a window T has the variance of the integral of S_i(f) (sin(pi f T)/(pi f))^2 over f, which is S_i T/2 for white noise and treats flicker noise correctly. T runs from the ramp's line, taken back to zero, to the fall of CMPB. The charge error divided by the ramp current gives the time error. The capacitance used for the ramp and coherent terms is I/slope, with the slope measured in the transient over the last fifth of the ramp below the static trip level. The node's capacitance read from its admittance at 10 MHz is 5% larger at tt and is used for kT/C only.

The bias noise moves the ramp current and the trip reference together, since both come from unit sources on PBIAS and the hold-off goes as their ratio. Summed in power, that noise would be counted twice instead of cancelling. Below the top of the flat band the bench therefore takes the trip and ramp parts together from one noise output, combo, whose gains are set by `alter` after the ac run: 1/H0 on CMPB, with H0 the gain from RAMP to CMPB at 1 Hz, and T/C on the source current. The flat band ends where the gain has fallen to 95% of H0, or at 0.05/T if that is lower, since above either point the constant gains no longer refer the noise correctly. At tt, from 1 kHz to 100 kHz, the trip and ramp parts summed in power come to 14.8 ps and taken together to 4.9 ps, so most of the slow noise cancels as the design intends. Above the flat band the trip and ramp parts are summed in power, and the reset's kT/C is added in power to the whole.

Noise below 1 kHz is counted as drift, which the trim and the corner figures carry. The bench prints the estimate with the band taken down to 1 Hz as well (jitter_from_1hz_ps).

## Checks

The per-device contributions come from the noise analysis's first plot (`setplot noise1` after `noise ... 1`). In ngspice-45 a MOSFET's vector is named onoise.NAME with generators onoise.NAME.id and so on, and a resistor's onoise_NAME with onoise_NAME_thermal. The bench fails if any device density is negative or unreadable, or if the devices' powers do not add up to the total within 2% at every frequency, which is how a device with negative noise would show. The sums agreed to 1e-12 at all three corners.

The res_high_po instances are found in the simulated netlist and design/snipad.spice, 30 kit resistors (rhead and rbody) in all. The bench fails if they make no noise at the trip point. Their share of the trip part is 2 to 4%, mostly the two 31 um reference resistors on VREF.

## Results

The figures come from the extracted core (with the bias as a schematic), at the untrimmed code 13 and without mismatch, made by `signoff sim signoff/snipad.toml jitter --corner CORNER` with the jitter bench entry (these runs used a configuration that includes signoff/snipad.toml and adds the same entry).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| holdoff_jitter_ps | 22.34 | 24.16 | 24.05 |
| coherent band, trip and ramp together (ps) | 4.89 | 4.86 | 6.39 |
| trip above the flat band (ps) | 18.46 | 19.69 | 21.01 |
| ramp above the flat band (ps) | 11.20 | 12.80 | 9.29 |
| reset kT/C (ps) | 3.02 | 2.95 | 3.15 |
| coherent band, the two parts summed in power (ps) | 14.80 | 15.54 | 14.21 |
| all parts summed in power (ps) | 26.35 | 28.31 | 27.20 |
| band from 1 Hz (ps) | 22.66 | 24.50 | 24.48 |
| trip noise, 1 kHz to 1/(2 t_d) (uV) | 695 | 670 | 856 |
| slope (V/ns) | 0.0323 | 0.0296 | 0.0356 |
| ramp time T (ns) | 17.87 | 22.96 | 13.00 |
| decision delay t_d (ns) | 2.78 | 3.35 | 3.07 |
| trip band (MHz) | 180 | 149 | 163 |
| flat band top (kHz) | 100 | 63 | 158 |
| static trip level, VREF (V) | 0.488, 0.543 | 0.581, 0.607 | 0.353, 0.483 |
| ramp current (uA), capacitance (fF) | 13.38, 433 | 13.82, 493 | 13.10, 378 |
| res_high_po share of the trip part | 3.0% | 2.3% | 4.4% |
| bias block share of the trip part, of the ramp part | 37%, 71% | 40%, 76% | 26%, 62% |

The largest single contributor at tt is the comparator's NMOS mirror (W 2 um, L 0.5 um), 44% of the trip part. The device lists, largest share first, are written to noise_trip_devices.txt and noise_ramp_devices.txt in each run folder.

At half the largest step (`--at tstep=100p`) the estimate at tt moved from 22.344 to 22.341 ps and the decision delay from 2.782 to 2.786 ns. A run costs 44 to 53 CPU-seconds, most of it three loads of the netlist and the transient operating point of the settling run.

## What the estimate leaves out

- The noise is linearised at the static trip. In the transient the first stage slews through the decision, with its pair unbalanced the other way, so its noise there differs from the static point's.
- Above the flat band the bias noise is still summed in power, so the estimate is high by at most the bias block's share of those parts.
- Only the hold-off is covered, from the release of the ramp to the fall of CMPB. The sense inverter, the Schmitt trigger, the phase latch and the recharge pulse add jitter of their own.
- The release of the hold switch is counted as kT/C of the ramp node at the trip level. Charge injection by the switches is a fixed offset and no noise.
- The estimate is the rms of one hold-off. Flicker noise correlates successive hold-offs, which a record of many cycles would show as wander.
- Mismatch samples and codes other than 13 were not run.
