# Count rate

The pixel counts each detected photon once and then stays dead for about 21.4 ns at the untrimmed code. At high photon rates this dead time sets the count loss, and every detection adds its own charge to the supply current. model/count_rate.py holds the model of both, and benches/count_rate.py measures its parameters on transistors, checks it against transistor photon trains and runs its long records. Every figure below comes from runs at tt (1.8 V, 27 C) at the untrimmed code 13, on the extracted core with the bias as a schematic. The long records and the model's dead time come from `make count-rate` (`signoff sim benches/count_rate.toml count_rate --corner tt`, build/count_rate), which passed with no disagreement. The restart points, trains and block figures of that run are the same to the printed digits as those of the bench's first run (`signoff sim` of the same bench from a scratch configuration, build/rate/run_tt, 14.2 CPU-minutes), which took its long records from the single photon's dead time and no jitter. The records are written to count_rate_records.txt in the run folder.

## The pixel at high rate

A photon that arrives on the armed pixel is detected and re-arms the pixel a dead time D later. A photon during the hold-off finds the diode clamped and is lost without changing anything. A photon in the recharge window, from the recharge start (RCHB falling) to the re-arm (RCHB rising), behaves differently. It starts an avalanche while MR recharges the diode, but MR holds SENSE above the sense inverter's threshold, so DET still falls during the recharge. When MR turns off at the re-arm the avalanche pulls SENSE down and DET rises again about 0.58 ns later. The photon therefore gives an OUT pulse of its own, delayed to just after the re-arm, and the hold-off runs again from that pulse. Such a photon is counted, not lost.

The re-arm after a photon p in the window, whose old re-arm is r, follows

    r' = max(p + D, r + R)

where R is the restart delay. In block times R is the delay c from the old re-arm to the new OUT pulse plus the hold-off and reset time H from an OUT pulse to its re-arm. The second branch covers photons so close to the re-arm that their own dead time ends later. The bench places a second photon at seven points around the window of a first photon at 30 ns:

| Photon, from the old re-arm | OUT pulses | New re-arm, from the old (transistors) | Model outcome | Model re-arm |
|---|---|---|---|---|
| -1.000 ns (0.1 ns ahead of the recharge start) | 1 | 21.180 ns | lost | none |
| -0.800 ns | 1 | 21.166 ns | window | 21.168 ns |
| -0.600 ns | 1 | 21.168 ns | window | 21.168 ns |
| -0.450 ns (mid recharge) | 1 | 21.169 ns | window | 21.168 ns |
| -0.300 ns | 1 | 21.181 ns | window | 21.168 ns |
| -0.100 ns | 1 | 21.252 ns | window | 21.292 ns |
| +0.100 ns | 1 | 21.456 ns | armed | 21.492 ns |

A cycle that starts within a nanosecond of the re-arm before it is about 35 ps shorter than one from rest, so the law misses the points near the re-arm by up to 0.041 ns. The point ahead of the recharge start restarts on transistors because the bench's photon pulse lasts 0.2 ns and is still high when the recharge starts. A photon of no width at that time would be lost, as the model says, so the model keeps its window from the recharge start.

## Model

The model takes its parameters as arguments and holds no figure of its own. The bench passes the figures below, all from transistors.

| Parameter | Symbol | Value at tt | Source |
|---|---|---|---|
| dead time, photon to re-arm | D | 21.392 ns | single photon (benchlib.single_photon); 21.368 ns from avalanche onset |
| recharge window, recharge start to re-arm | W | 0.900 ns | single photon |
| restart delay, old re-arm to new re-arm | R | 21.168 ns | mean of the three restart points from 0.8 to 0.45 ns ahead of the re-arm |
| old re-arm to the new OUT pulse | c | 0.579 ns | the same restart points |
| OUT pulse to re-arm | H | 20.629 ns | single photon |
| OUT pulses of a window photon | | 1 | every restart point inside the window |
| dead time of the long records | D | 21.372 ns | the dead-time model (model/deadtime.py) from free runs at codes 0, 1, 2, 4, 8, 16 and 31 of the same run, photon to re-arm |
| hold-off jitter | sigma | 22.3 ps | estimate from .noise (benches/jitter.py, holdoff_jitter) in the same run |
| idle supply current | I_idle | 28.532 uA | 48 ns of the armed pixel ahead of one photon |
| charge of one detection above idle | Q | 4.830 pC | one photon, from 2 ns before it to 40 ns after its re-arm |

The plain non-paralysable law gives the counted rate m = n / (1 + n D) at photon rate n. The event model takes photon times and gives each photon an outcome. A photon at or after the re-arm is armed, is counted and moves the re-arm to p + D plus a Gaussian jitter draw. A photon in the window before a re-arm moves the re-arm by the law above (plus a draw) and is counted when a window photon gives an OUT pulse. Any other photon is lost. The mean supply current is I = I_idle + Q m.

The transistor trains are compared with the event model at the single photon's dead time and without jitter, since ngspice's devices make no noise in a transient. The long records take the dead time of the dead-time model and the jitter estimated from .noise.

The idle current after the re-arm settles to 28.546 uA, against 28.532 uA ahead of the photon. The charge of one detection is large because the hold-off draws about 114 uA above idle for its whole ramp:

| Part of the cycle | Charge above idle |
|---|---|
| photon to 1 ns after the OUT pulse | 0.717 pC |
| hold-off, to 1 ns ahead of the recharge | 2.020 pC |
| trip and recharge, to the re-arm | 1.771 pC |
| 40 ns after the re-arm | 0.322 pC |

These parts come from the same charge record of the run. The charge includes that of the fixture's OUT buffer, which shares VDD in the deck.

## Transistor trains

The bench runs three Poisson trains from fixed seeds through the pixel, with every photon at the time that the seed gives, including those near a re-arm. Photons closer than one photon pulse share one longer pulse. Each OUT edge is given to the earliest photon from 3 ns to 0.2 ns ahead of it that came after the last recharge start less the photon pulse. The model gets the same photon times.

| Rate | Seed | Photons | Counted, transistors | Counted, model | Window photons | Disagreements | Largest re-arm error | Mean current, transistors | I_idle + Q m |
|---|---|---|---|---|---|---|---|---|---|
| 10 Mcps | 11 | 40 | 34 | 34 | 1 | 0 | 0.017 ns | 68.818 uA | 68.727 uA |
| 30 Mcps | 12 | 40 | 24 | 24 | 1 | 0 | 0.024 ns | 101.293 uA | 101.233 uA |
| 100 Mcps | 13 | 100 | 31 | 31 | 1 | 0 | 0.068 ns | 172.627 uA | 172.594 uA |

Every photon had the same outcome in the model and on transistors, and no OUT edge was left without a photon. The window photons came 0.47, 0.20 and 0.013 ns ahead of their re-arms, and each gave one OUT pulse. In the 100 Mcps train 14 photons came within 2 ns of a re-arm and the closest two were 0.049 ns apart. The re-arm error is the largest distance from a model re-arm to the nearest transistor re-arm. It grows with the rate because the cycles that follow close on a re-arm are the shorter ones. The current law uses the transistor count over the same window as the mean current, from 10 ns to the end of the run, and meets the transistor current within 0.14%.

## Long records

Each record is a Poisson train of 1,000,000 photons from a fixed seed, run through the event model as 20 batches of 50,000 photons that each start on an armed pixel. The standard error of the loss comes from the spread of the batch losses. It is at most 0.051 percentage points, so each loss is known to better than 0.1%. The first photon of each batch finds the pixel armed, which moves a loss by at most 2e-5.

| Photon rate | Counted rate | Loss (model) | Standard error | Loss of the law m = n / (1 + n D) | Window photons | Mean supply current |
|---|---|---|---|---|---|---|
| 1 Mcps | 0.9801 Mcps | 1.993% | 0.012% | 2.092% | 0.088% | 33.27 uA |
| 2 Mcps | 1.9214 Mcps | 3.932% | 0.021% | 4.099% | 0.169% | 37.81 uA |
| 5 Mcps | 4.5356 Mcps | 9.288% | 0.030% | 9.654% | 0.405% | 50.44 uA |
| 10 Mcps | 8.3045 Mcps | 16.955% | 0.039% | 17.608% | 0.740% | 68.64 uA |
| 20 Mcps | 14.1945 Mcps | 29.027% | 0.051% | 29.944% | 1.257% | 97.09 uA |
| 50 Mcps | 24.7026 Mcps | 50.595% | 0.035% | 51.658% | 2.169% | 147.84 uA |
| 100 Mcps | 32.7700 Mcps | 67.230% | 0.032% | 68.124% | 2.805% | 186.80 uA |

The records come from the model with the parameters above. With the single photon's dead time of 21.392 ns and no jitter (the first run) every loss was higher by at most 0.03 percentage points. The pixel loses less than the plain law, by 0.1 percentage points at 1 Mcps and 0.9 at 100 Mcps, because a photon in the window is counted. The mean current is I_idle + Q m with the model's counted rate.

## Timestep

The bench's first run at half the largest step (`--at tstep=100p`, build/rate/run_tt_100p, 18.7 CPU-minutes) moved D by 7 ps, W by 1.5 ps, R by 5.7 ps, H by 8.5 ps and Q by 0.01%. Every train kept its counts and had no disagreement, and every record's loss moved by at most 0.008 percentage points.
