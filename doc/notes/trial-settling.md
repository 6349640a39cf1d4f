# Trial period against the settled loop

The trim bench takes each trial's period from a free run that starts from the armed pixel and stops after three periods, and averages cycles 2 and 3. The logic counts only after 256 cycles of settling. The loop has not settled by cycle 3: both the trip reference VREF and the comparator tail recover slowly after each cycle, so the first periods run long.

`make settling` records a free run of 48 cycles at the code that the search found, at 27 C and 1.8 V, beside the trim bench's own trial run at the same code (benches/settling.py, extracted core, bias as a schematic, samples 0). The settled period is the mean of cycles 10 to 48.

| Corner, code | Cycle 1 | Cycle 2 | Cycle 3 | Cycle 5 | Settled | Spread, cycles 10 to 48 | Trial period | Trial less settled |
|---|---|---|---|---|---|---|---|---|
| ss_cold, 25 | 20.197 ns | 20.131 ns | 20.111 ns | 20.094 ns | 20.089 ns | 8.3 ps | 20.121 ns | +32.3 ps (0.41 tick) |
| ff_hot, 5 | 20.447 ns | 20.420 ns | 20.401 ns | 20.391 ns | 20.389 ns | 6.7 ps | 20.410 ns | +21.4 ps (0.27 tick) |

A tick of the 256-cycle count is 78 ps of period, so the trial's count reads 0.3 to 0.4 tick high against the settled loop, and every trial of a search errs the same way. Where two codes lie within a few tenths of a tick of equal distance, the search can keep the higher code, whose period is the shorter. The search-residual rows take the trial periods as they are and do not see this. The trimmed dead-time rows do, since they simulate the found code again. The whole loop's count of code 16 over 256 settled cycles checks the size of this error on the real loop (doc/notes/whole-loop.md).

The cause is the slow recovery of VREF and of the comparator tail after each cycle. The fix belongs to the analog repairs of the comparator and its reference (doc/design_review.rst, W5). After them the trial's period must lie within 5 ps of the settled one, and this target records it.
