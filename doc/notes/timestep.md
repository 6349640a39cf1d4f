# Simulation step

At a 50 ps step and ngspice's default tolerance the free-run period of the first cut spread by 0.26 ns from cycle to cycle, and by 0.004 ns at 10 ps. The edges of the loop were placed differently in each cycle, because the step controller accepted a point anywhere within a step of a fast edge. The gate-line kick first blamed for the spread does not exist.

The sign-off configuration now sets reltol=1e-4. A single-photon dead time at tt and code 11 then moved by 10 ps between a 5 ps and a 200 ps largest step (20.719 to 20.714 ns), where the default tolerance moved it by 80 ps between 2 ps and 20 ps. Over 17 free-run cycles at tt the period spread by 0.020 ns at a 100 ps step and 0.010 ns at 20 ps, with the mean within 6 ps. The Python benches take their largest step from benchlib.tran_step (100 ps then, 200 ps since; see the last section) and the decks from the parameter tstep, so `--at tstep=...` repeats any bench at another step.

## Halving check

`make timestep` runs each timing bench at tt at its largest step and at half of it. Every figure moved by less than a tenth of its margin to the limit. Figures from the schematic, run on the tree of the last whole sign-off run (build/timestep/).

| Bench | Figure | Step | Half step | Margin | Moved |
|---|---|---|---|---|---|
| reset | reset_ns | 0.2998 ns | 0.2996 ns | 2.70 ns | 0.2 ps |
| reset | dead_time_ns | 20.855 ns | 20.853 ns | | 2 ps |
| quench | quench_delay_ns | 0.4881 ns | 0.4942 ns | 2.51 ns (stretch 0.51 ns) | 6 ps |
| ramp_start, 1.62 V | ramp_step_pct | 0.7618% | 0.7618% | 1.24% | 0 |
| ramp_start, 1.98 V | ramp_step_pct | 0.2113% | 0.2107% | 1.79% | 0.0006% |
| count | count_errors | 0 | 0 | | 0 |
| hazards | window_ns | 1.0861 ns | 1.0811 ns | 0.514 ns | 5 ps |
| hazards | reset_pulse_ns | 0.9267 ns | 0.9210 ns | 0.327 ns | 6 ps |
| hazards | hazard_errors | 0 | 0 | | 0 |
| trim_sweep | step_max_pct | 2.9644% | 2.9635% | 1.04% | 0.0009% |
| trim_sweep | step_min_pct | 1.5010% | 1.4934% | 1.50% | 0.008% |
| trim_sweep | span_pct | 32.442% | 32.434% | 2.44% | 0.008% |
| trim, 0 C, 1.98 V | dead_time_ns | 19.450 ns | 19.469 ns | 4.45 ns | 19 ps |
| trim, 70 C, 1.62 V | dead_time_ns | 20.729 ns | 20.732 ns | 4.27 ns | 3 ps |

The steps were 20 and 10 ps for reset and quench, 5 and 2.5 ps for ramp_start, and 100 and 50 ps for count, hazards, trim_sweep and trim. The trim found code 15 at both steps. The hazards bench was also run by hand at ss_cold at 10 and 5 ps on a frozen netlist (window_ns 1.4279 and 1.4277 ns, reset_pulse_ns 1.1810 and 1.1811 ns), and its 100 ps figure in the whole run (1.435 ns) lies 7 ps from the 10 ps one.

## On the extracted core

After the fifth cut (doc/notes/layout-fifth-cut.md) every bench simulates the extracted core, and `make timestep` was run again (build/timestep/). ramp_start now runs at a 20 ps step (from 5 ps), since its figure moved by 0.003% between 20 and 10 ps at ff_hot in a run by hand (1.117% and 1.114% at 1.62 V). Every figure moved by less than a tenth of its margin. Figures from the extracted core at tt:

| Bench | Figure | Step | Half step | Margin | Moved |
|---|---|---|---|---|---|
| reset | reset_ns | 0.3744 ns | 0.3739 ns | 2.63 ns | 0.5 ps |
| reset | dead_time_ns | 21.395 ns | 21.394 ns | | 1 ps |
| quench | quench_delay_ns | 0.6498 ns | 0.6508 ns | 2.35 ns (stretch 0.35 ns) | 1 ps |
| ramp_start, 1.62 V | ramp_step_pct | 1.0650% | 1.0633% | 0.94% | 0.002% |
| ramp_start, 1.98 V | ramp_step_pct | 0.4319% | 0.4295% | 1.57% | 0.002% |
| count | count_errors | 0 | 0 | | 0 |
| hazards | window_ns | 1.0365 ns | 1.0365 ns | 0.56 ns | 0 |
| hazards | reset_pulse_ns | 0.9018 ns | 0.9019 ns | 0.30 ns | 0.1 ps |
| hazards | hazard_errors | 0 | 0 | | 0 |
| trim_sweep | step_max_pct | 2.9752% | 2.9740% | 1.02% | 0.001% |
| trim_sweep | step_min_pct | 1.7561% | 1.7547% | 1.76% | 0.001% |
| trim_sweep | span_pct | 34.449% | 34.460% | 4.45% | 0.011% |
| trim, 0 C, 1.62 V | dead_time_ns | 20.919 ns | 20.918 ns | 1.48 ns (stretch) | 1 ps |
| trim, 70 C, 1.62 V | dead_time_ns | 20.116 ns | 20.118 ns | 2.28 ns (stretch) | 2 ps |

The steps were 20 and 10 ps for reset, quench and ramp_start, and 100 and 50 ps for count, hazards, trim_sweep and trim. The trim found code 16 at both steps.

## 200 ps for the Python benches

The Python benches (count, hazards, trim_sweep, trim) now take a 200 ps largest step from benchlib.tran_step, to cut the CPU time of a whole run: the free-run loops of the trim bench cost in proportion to the largest step, since the step controller at reltol=1e-4 would take longer steps than 100 ps there. `make timestep` now runs these four at 200 and 100 ps. The 200 ps runs below were made one by one with `signoff sim signoff/snipad.toml BENCH --corner tt --samples 0 --at tstep=200p` (build/scratch/), on the same extracted core as the 100 ps runs of the table above, and compared with them. Every figure moved by less than a tenth of its margin. Figures from the extracted core at tt:

| Bench | Figure | 200 ps | 100 ps | Margin | Moved |
|---|---|---|---|---|---|
| count | count_errors | 0 | 0 | | 0 |
| count | dead_time_ns | 21.391 ns | 21.395 ns | | 4 ps |
| hazards | window_ns | 1.0367 ns | 1.0365 ns | 0.56 ns | 0.2 ps |
| hazards | reset_pulse_ns | 0.9024 ns | 0.9018 ns | 0.30 ns | 0.6 ps |
| hazards | hazard_errors | 0 | 0 | | 0 |
| trim_sweep | step_max_pct | 2.9917% | 2.9752% | 1.02% | 0.017% |
| trim_sweep | step_min_pct | 1.7566% | 1.7561% | 1.76% | 0.0005% |
| trim_sweep | span_pct | 34.471% | 34.449% | 4.45% | 0.022% |
| trim, 0 C, 1.62 V | dead_time_ns | 20.913 ns | 20.919 ns | 1.49 ns (stretch) | 6 ps |
| trim, 0 C, 1.98 V | dead_time_ns | 19.608 ns | 19.610 ns | 2.01 ns (stretch) | 2 ps |
| trim, 70 C, 1.62 V | dead_time_ns | 20.110 ns | 20.116 ns | 2.28 ns (stretch) | 6 ps |
| trim, 70 C, 1.98 V | dead_time_ns | 19.181 ns | 19.182 ns | 1.58 ns (stretch) | 1 ps |

The trim found code 16 at both steps, with the same target of 265 ticks; its free-run periods moved by at most 4 ps. A trim_sweep run at 400 ps (outside `make timestep`) gave step_max_pct 2.9739%, step_min_pct 1.7558% and span_pct 34.474%.

The single-photon benches gain less than the free-run ones: a large part of their time is ngspice's transient operating point, which each code's run computes again (a trim_sweep run at tt took 204 s of wall time at 200 ps against 196 s at 100 ps, both with other runs beside them). A run that steps the code inside one transient (one operating point for all codes) was tried at tt and dropped: the trip reference settles with a time constant of about 25 ns and glitches by up to 15% when the code's bits change together, so the dead times after a code change missed the ones from a fresh operating point by up to 0.9 ns at 15 ns of settling, and a settling long enough costs about as much as the operating point it saves.

## Where the trim steps are largest

The largest trim step of a whole run lies at ff_hot (row trim_step) and in a mismatch sample at tt (row trim_step_mismatch, sample 4), not at tt nominal, so `make timestep` also runs the trim sweep there at 200 and 100 ps: at ff_hot, and over samples 1 to 4 at tt (signoff's samples are drawn in order, so sample 4 can not run alone). These runs were made with the commands of that target on the extracted core (build/w9/). Every figure moved by less than a tenth of its margin. Figures from the extracted core:

| Where | Figure | 200 ps | 100 ps | Margin | Moved |
|---|---|---|---|---|---|
| ff_hot | step_max_pct | 3.2889% | 3.2824% | 0.71% | 0.007% |
| ff_hot | step_min_pct | 2.3731% | 2.3516% | 2.35% | 0.022% |
| ff_hot | span_pct | 38.904% | 38.876% | 8.88% | 0.028% |
| tt, sample 4 | step_max_pct | 3.1618% | 3.1175% | 0.84% | 0.044% |
| tt, sample 4 | step_min_pct | 1.6934% | 1.6791% | 1.68% | 0.014% |
| tt, sample 2 | step_max_pct | 2.8990% | 2.9355% | 1.06% | 0.037% |
| tt, sample 1 | step_max_pct | 3.0239% | 3.0353% | 0.96% | 0.011% |

The mismatch samples move about five times as far as the nominal sweep, at most 5% of their margin (sample 4).

## The search on the loop

The trim bench now searches the free-running loop itself, so its worst trimmed figure (ss_cold, 70 C, 1.98 V) was run again at half its step (`signoff sim signoff/snipad.toml trim --corner ss_cold --samples 0`, at 200 ps and with `--at tstep=100p`, build/me/trim_corners and build/w9/trim_ss_cold_100p). Figures from the extracted core:

| Where | Figure | 200 ps | 100 ps | Margin | Moved |
|---|---|---|---|---|---|
| ss_cold | free-run period, code 25 | 20.1181 ns | 20.1213 ns | | 3.2 ps |
| ss_cold, 70 C, 1.98 V | dead_time_ns | 18.814 ns | 18.820 ns | 3.81 ns (1.21 ns stretch) | 6 ps |
| ss_cold, 0 C, 1.62 V | dead_time_ns | 21.088 ns | 21.090 ns | 3.91 ns (1.31 ns stretch) | 2 ps |
| ss_cold | search_residual_steps | 0.1667 | 0.2857 | 0.33 | one tick |

Both steps found code 25. The residual is a count of whole clock ticks, and code 25's period lies within a few picoseconds of half a tick (256 x 20.118 ns / 20 ns = 257.51 ticks), so the 3 ps move took its count from 258 to 257 ticks, a seventh of the step to code 24. This figure is quantised by the logic's tick counter, so the halving test can not hold it to a tenth of its margin; it stays within its limit at both steps.

## reltol 3e-4

The configuration's tolerance was relaxed from 1e-4 to 3e-4, because the free runs of the trim search then cost about a fifth less (a free run of 80 ns at tt: 14.1 s of analysis against 17.5 s) and their periods moved by 2 ps. Over 8 cycles of a 240 ns free run at tt the period spread by 0.010 ns at 200 ps and 0.006 ns at 100 ps (0.010 and 0.009 ns at 1e-4), and the mean of the two cycles that the search reads moved by 9.6 ps between the two steps (2.7 ps at 1e-4); at 1e-3 the spread was 0.034 ns. `make timestep` was run again at 3e-4 on a clean copy of the tree (/tmp/ts, build/timestep). Figures from the extracted core at tt:

| Bench | Figure | Step | Half step | Margin | Moved |
|---|---|---|---|---|---|
| reset | reset_ns | 0.3741 ns | 0.3740 ns | 2.63 ns | 0.1 ps |
| reset | dead_time_ns | 21.396 ns | 21.394 ns | | 2 ps |
| quench | quench_delay_ns | 0.6507 ns | 0.6510 ns | 2.35 ns (stretch 0.35 ns) | 0.3 ps |
| ramp_start, 1.62 V | ramp_step_pct | 1.0668% | 1.0633% | 0.93% | 0.004% |
| ramp_start, 1.98 V | ramp_step_pct | 0.4313% | 0.4307% | 1.57% | 0.001% |
| count | count_errors | 0 | 0 | | 0 |
| count | dead_time_ns | 21.392 ns | 21.399 ns | | 7 ps |
| hazards | window_ns | 1.0376 ns | 1.0358 ns | 0.56 ns | 1.8 ps |
| hazards | reset_pulse_ns | 0.9004 ns | 0.9019 ns | 0.30 ns | 1.5 ps |
| hazards | free_run_period_ns | 21.627 ns | 21.637 ns | | 10 ps |
| trim, 0 C and 70 C, 1.62 and 1.98 V | trim_code | 16 | 16 | | none |
| trim | free-run period, code 15 | 20.660 ns | 20.674 ns | | 14 ps |
| trim_sweep, ff_hot | step_max_pct | 3.3215% | 3.2933% | 0.68% | 0.028% |
| trim_sweep, ff_hot | step_min_pct | 2.3385% | 2.3618% | 2.34% | 0.023% |
| trim_sweep, tt sample 4 | step_max_pct | 3.1888% | 3.1083% | 0.81% | 0.081% |
| trim_sweep, tt sample 1 | step_max_pct | 2.9960% | 3.0342% | 0.97% | 0.038% |

The trim search kept its code at both steps, and its counts moved by at most one tick (code 15: 264 and 265 ticks, against the target of 259). The largest step of sample 4 moved by a tenth of its margin, where it moved 0.044% at 1e-4, so the trim sweep (benchlib.dead_times) keeps reltol=1e-4 in its own deck, and every other bench runs at 3e-4.

With reltol=1e-4 in the sweep's deck (`signoff sim signoff/snipad.toml trim_sweep --corner tt --samples 4 --at tstep=200p` and `tstep=100p`, build/cpu/ts_200p and ts_100p), the largest step of sample 4 came out 3.1612% at 200 ps and 3.1050% at 100 ps, a move of 0.056%, 7% of its margin of 0.84%. Sample 2 moved 0.033% (2.9025% and 2.9352%), and tt nominal 0.016% (2.9918% and 2.9762%).

## The residual from the periods

The search-residual rows now judge search_residual_ratio, taken from the free-run periods of the found code and its neighbour rather than from whole ticks (doc/notes/search-residual.md), so the halving test applies to it. Its largest value lies at ff_hot, and the trim bench was run there over the supply and temperature ends and samples 1 to 3 at 200 ps and at 100 ps (`signoff sim signoff/snipad.toml trim --corner ff_hot --samples 3`, with `--at tstep=100p` for the second, build/y1_trim_ff_hot and build/y1_trim_ff_hot_100p). Figures from the extracted core:

| Where | Figure | 200 ps | 100 ps | Margin | Moved |
|---|---|---|---|---|---|
| ff_hot, supply and temperature ends | search_residual_ratio | 0.5577 | 0.5900 | 0.44 | 0.032 |
| ff_hot sample 3 | search_residual_ratio | 0.6171 | 0.5811 | 0.38 | 0.036 |
| ff_hot | free-run period, code 5 | 20.410 ns | 20.418 ns | | 8 ps |
| ff_hot | free-run period, code 6 | 19.936 ns | 19.951 ns | | 15 ps |
| ff_hot, 0 C, 1.62 V | dead_time_ns | 21.009 ns | 21.014 ns | 1.39 ns (stretch) | 5 ps |

Every run found the same code at both steps. The ratio at sample 3 moved by 0.036, just inside a tenth of its margin (0.038).

## The second photon

The second_photon bench runs at a 20 ps step. At ss_cold, where the repaired hold-off gives its largest shift, `signoff sim signoff/snipad.toml second_photon --corner ss_cold --at tstep=20p` and `--at tstep=10p` on the extracted core gave a shift of -0.1956% and -0.1949%, a move of 0.0007 points against a margin of 0.80 points to the row's -1%. The isolated dead time moved from 28.221 to 28.220 ns.
