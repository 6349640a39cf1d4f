# Trial period against the settled loop

The trim bench takes each trial's period from a free run that starts from the armed pixel and stops after three periods, and averages cycles 2 and 3. The logic counts only after 256 cycles of settling. The loop has not settled by cycle 3: both the trip reference VREF and the comparator tail recover slowly after each cycle, so the first periods run long.

`make settling` records a free run of 48 cycles at the code that the search found, at 27 C and 1.8 V, beside the trim bench's own trial run at the same code (benches/settling.py, extracted core, bias as a schematic, samples 0). The settled period is the mean of cycles 10 to 48.

| Corner, code | Cycle 1 | Cycle 2 | Cycle 3 | Cycle 5 | Settled | Spread, cycles 10 to 48 | Trial period | Trial less settled |
|---|---|---|---|---|---|---|---|---|
| ss_cold, 25 | 20.197 ns | 20.131 ns | 20.111 ns | 20.094 ns | 20.089 ns | 8.3 ps | 20.121 ns | +32.3 ps (0.41 tick) |
| ff_hot, 5 | 20.447 ns | 20.420 ns | 20.401 ns | 20.391 ns | 20.389 ns | 6.7 ps | 20.410 ns | +21.4 ps (0.27 tick) |

A tick of the 256-cycle count is 78 ps of period, so the trial's count reads 0.3 to 0.4 tick high against the settled loop, and every trial of a search errs the same way. Where two codes lie within a few tenths of a tick of equal distance, the search can keep the higher code, whose period is the shorter. The search-residual rows take the trial periods as they are and do not see this. The trimmed dead-time rows do, since they simulate the found code again. The whole loop's count of code 16 over 256 settled cycles checks the size of this error on the real loop (doc/notes/whole-loop.md).

The cause is the slow recovery of VREF and of the comparator tail after each cycle. The fix belongs to the analog repairs of the comparator and its reference (doc/design_review.rst, W5). After them the trial's period must lie within 5 ps of the settled one, and this target records it.

## After the hold-off repairs

The same target on the repaired hold-off, with the bias of doc/notes/bias-startup.md, at the codes that the search found at 27 C and 1.8 V on each tree (72 base and 36 reference units first, then the tree of run H with 64 base and 40 reference units):

| Corner, code | Cycle 1 | Cycle 2 | Cycle 3 | Cycle 5 | Settled | Spread, cycles 10 to 48 | Trial period | Trial less settled |
|---|---|---|---|---|---|---|---|---|
| ss_cold, 25 | 20.533 ns | 20.347 ns | 20.343 ns | 20.342 ns | 20.436 ns | 49.4 ps | 20.345 ns | -91.2 ps (1.17 tick) |
| ff_hot, 9 | 20.097 ns | 19.958 ns | 19.948 ns | 19.964 ns | 20.063 ns | 51.1 ps | 19.953 ns | -109.2 ps (1.40 ticks) |
| ss_cold, 26, run H's tree | 20.277 ns | 20.084 ns | 20.079 ns | 20.077 ns | 20.153 ns | 56.3 ps | 20.082 ns | -71.4 ps (0.92 tick) |
| ff_hot, 9, run H's tree | 20.235 ns | 20.065 ns | 20.058 ns | 20.070 ns | 20.163 ns | 60.7 ps | 20.062 ns | -101.4 ps (1.30 ticks) |

The 5 ps aimed at is not met, and the error now has the other sign and three to four times the size: the loop runs short in its first cycles and slows over about ten, and its settled cycles spread by about 50 ps against 8 ps before.

The scratch runs below were made on the first tree. A scratch free run (not kept) at the ss process, 27 C and 1.8 V, code 25, on the extracted core, with probes on every stage, puts the whole change in the ramp: the time from the run gate to the crossing falls by about 100 ps over twenty cycles, while the comparator, the trip-to-recharge path and the recharge pulse keep their times. Over the same cycles PBIAS falls by 0.7 mV and VREF by 1.5 mV. Variants of the same run, each against the tree as committed:

| Variant | Trial less settled | Settled spread |
|---|---|---|
| as committed | -90.5 ps | 75 ps |
| bias of run G | +4.0 ps | 8.5 ps |
| base current not steered to the dump while idle | -62.4 ps | 59 ps |
| tail not held at VSS while idle | -89.9 ps | 57 ps |
| a one-unit keeper on the tail instead of the pull-down | +63.8 ps | 61 ps |
| reset sources and tail line on local lines of their own | +74 to +94 ps | 14 to 54 ps |

Only the run-G bias brings the trial back within 5 ps. Two more variants of the new bias, made on the netlist of the scratch run alone, changed nothing: its output branch at twice its current (-86.7 ps, 88 ps spread) and its slew injector held off (-90.5 ps). So the cause lies in how the new bias answers the core's switching, but it has not been found. The error stays open in the review table (Y2) and in signoff/pending.
