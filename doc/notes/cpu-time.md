# CPU time of a whole run

A whole run may cost at most 200 CPU-minutes, and 150 after the redraw. The last run (run G, `.ci/run` on a fresh clone of 4bec184 alone on the machine) took 121.7 CPU-minutes of user time and 108.2 minutes of ngspice analysis, so the limit holds on this tree. Run F took 341 CPU-minutes for nearly the same time points beside seven other simulations, so a run's CPU time depends as much on what else the machine runs as on the benches (README.md).

| Run | Tree | CPU-minutes (user) | Wall on 8 cores |
|---|---|---|---|
| `make signoff` | b6d01ba, Python benches at 100 ps | 134.1 | 19.4 min |
| `.ci/run`, fresh clone | 97e8dc9, same benches | 154.7 | 22.3 min |
| `.ci/run`, fresh clone | 08b8b80, same benches | 201.8 | 28.9 min |
| `.ci/run`, fresh clone | 73d97f2, Python benches at 200 ps | 168.6 | 24.1 min |
| `.ci/run`, fresh clone | 9cc55ee, search on the loop, whole-loop and flow benches, sessions | 524.1 | 85.8 min |
| `.ci/run`, fresh clone | d1ee92c, Newton from the settled pixel, reltol 3e-4, model and jitter benches, DAC fault | 341.1 | 59.6 min |
| `.ci/run`, fresh clone, alone on the machine | 4bec184, residual from periods, model off the fit, post-done logic cases | 121.7 | 22.7 min |

The same work costs up to half as much again from one run to the next on this machine. In the last run the deck benches, which no change touched, took about 1.8 times as long a run as in the first (ramp_start about 47 s against 26 s, wall time of its run folders), so CPU-minutes of one run do not show a cut of a few tens of percent.

Where the time goes, from runs by hand of one trim run's decks at tt on the extracted core (user time, one ngspice at a time, mostly a single run each, so with the same spread as above):

- loading the deck: about 2 s (about 3.3 to 5 s on the decks of the extracted core, see 4 and 6 below);
- ngspice's transient operating point (10 us from rest, which the bias's start-up needs; a 3 us one leaves PBIAS 9 mV and VREF 32 mV off): about 2 to 5 s, once for every code, since each code's run starts from rest;
- a free-running loop: about 80 ms a simulated ns at a 100 ps largest step and about 40 ms at 200 ps; an idle armed pixel about 36 ms a ns at 100 ps;
- the 222 dummy devices of the unit blocks (of 637 devices in the extraction): a 100 ns free run took 24% less time with them taken out of a copy of the extracted netlist.

## Tried

1. Largest step 200 ps for the Python benches (count, hazards, trim_sweep, trim): kept. Its halving record is in timestep.md. The free-run part of each trim run costs about half; the whole run did not show it against the machine's spread.
2. All codes of a sweep in one transient, the code bits stepped by piecewise-linear sources between photons, so that one operating point serves every code: dropped. The trip reference settles with a time constant of about 25 ns and glitches by up to 15% when the code's bits change together; at 15 ns of settling the dead times missed the fresh-start ones by up to 0.9 ns, and the 31-code transient alone took 156 s at tt.
3. Newton's operating point from the state that the run before left (`optran 1 0 0 ...`): converged for one code and fell back to the transient operating point for the next, so it gave no steady gain.

4. The trials of the trim search in one ngspice process: kept. Since the search runs in Icarus and asks for one code at a time, each trial had been a deck of its own that loaded the kit's models and the extraction again, about 5 s of wall time a load (3.4 s user and 1.9 s system, measured on the trim deck at tt). benches/trim.py now keeps one ngspice process in pipe mode (benchlib.LoopSession) and sends each trial's code, transient and wrdata to it. On tt sample 1 the search gave the same trials, counts, periods to 0.1 ps and found code as the run of one deck a trial (5904 time points in both), and it saves four or five loads a trim run.
5. A shorter free run for the search's later trials: kept. Each stops at 5 ns plus 3.36 predicted periods in place of 3.9, the period predicted from the nearest code already simulated by the ratio of unit counts. Over the 168 later trials of a whole run's trim bench the fourth output edge came at most 3.8% later than predicted (ss_cold samples, code 24), and a trial whose run holds too few edges runs again at twice the length.
6. The hazards bench's fifteen transient cases in one ngspice process: kept. Each case sets the photon, injection and bench-sink waveforms with `alter` before its transient (benches/hazards.py). At tt every waveform file came out byte for byte as with one deck a case, and the bench took 639 s of user time against 672 s (one run each, beside other simulations), since a load costs about 3.3 s of user time on that deck.
7. A larger largest step for the search's free runs: not kept. Codes 16, 24 and 8 at tt sample 1 in one session took 3644 time points at 200 ps, 3244 at 400 ps and 3059 at 800 ps, and the periods moved by up to 6 ps, so the step controller, and not the largest step, sets the cost of a free run. Of one free run of 85 ns (about 33 s in a session on a quiet core), the transient operating point took 8 to 12 s, measured as a run of 1 ns after it.

8. Newton's operating point from the settled pixel: kept. Each bench run settles the armed pixel once at its supply and temperature by ngspice's transient from rest (benches/benchlib.py, Run.settled), writes every node voltage as a nodeset, and every later deck of the run starts Newton from those nodesets, with gmin and source stepping off. After each transient the bench reads SENSE and the hold-off ramp at time zero and fails unless the pixel started armed (check_armed), which the mid-level solution of sweep-operating-point.md does not pass. At tt the benches compared with their runs from the transient operating point of every deck (`signoff sim signoff/snipad.toml BENCH --corner tt --samples 0`, build/cpu):

| Bench at tt | Iterations before | Iterations after | Largest change of a figure |
|---|---|---|---|
| trim_sweep | 97,758 | 50,558 | 8 ps (code 26), step_max_pct 2.9917 to 2.9918 |
| trim, four runs | 125,600 (31,400 a run in run D) | 101,445 | 11 ps (dead_time_ns at 0 C, 1.98 V) |
| hazards | 87,200 (a third of run D) | 64,003 | 2 ps (free_run_period_ns) |
| count | 64,800 (a third of run D) | 61,712 | none printed |

The time points did not change. The figures that moved did so because the transient operating point of 10 us leaves the bias a little short of its final level, and Newton's does not.

## Not tried yet

- Fewer dummies: rows of more than two units between dummies in layout/core.tcl would cut the 222 dummies, about a quarter of the device time of every run.
- The trim bench's free run at 27 C and 1.8 V repeats for the four supply and temperature runs of each corner.
