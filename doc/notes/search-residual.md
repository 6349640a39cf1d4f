# Search residual

The search-residual rows first took the found code's distance from the target from the same integer counts that the logic had used to choose between the kept code and the one above it. The logic keeps the nearer of the two counts, so that figure was at most half a step by construction and the rows could not fail. The trim testbench also started the loop at the same phase against clk in every trial, so a count always rounded the same way.

At ff_hot sample 3 code 5 runs 20.4971 ns (262.36 ticks over 256 cycles) and code 6 runs 20.0474 ns (256.61 ticks) against a target of 259 ticks (20.234 ns). The fixed phase rounded the counts to 262 and 256, a tie, and the logic kept code 5, which lies 0.58 steps from the target. The row printed 0.50.

## Fix

- The residual is taken from the simulated free-run periods of the found code and of its measured neighbour (the one across the target where both are measured), against the target period of 259 x 20 ns / 256 = 20.234 ns, in steps between the two periods (benches/trim_search.py, bracket). tests/test_trim_search.py holds the case above: 0.585 steps for code 5 and 0.415 steps for code 6.
- A count of 256 loop cycles is off by up to one tick at either end, so a correct search keeps a code within half a step plus one tick of the target. The rows judge search_residual_ratio, the residual as a share of that resolution, which must stay at most 1. search_residual_steps and search_resolution_steps are printed beside it. A code kept one step away from the nearer one gives a ratio above 1.1 (unit test).
- tb/trim_search_tb.sv shifts the loop by a phase against clk drawn for each trial from a seed, as a tester meets it. The seed follows the corner and the mismatch sample and not the supply or temperature, so every run of one die finds the same code. Unit tests show that the same seed repeats a search and that a period of 262.5 ticks is counted as 262 and as 263 over eight seeds.

## Runs

`signoff sim signoff/snipad.toml trim --corner ff_hot --samples 3 -j 2` (build/y1_trim_ff_hot, extracted core, bias as a schematic) and the same at half the largest step (`--at tstep=100p`, build/y1_trim_ff_hot_100p):

| Run | Found code | Residual | Resolution | Ratio | At half step |
|---|---|---|---|---|---|
| ff_hot, supply and temperature ends | 5 | 0.371 steps | 0.665 steps | 0.558 | 0.590 |
| ff_hot sample 1 | 6 | 0.019 steps | 0.664 steps | 0.028 | |
| ff_hot sample 2 | 7 | 0.159 steps | 0.671 steps | 0.236 | |
| ff_hot sample 3 | 6 | 0.416 steps | 0.674 steps | 0.617 | 0.581 |

With the seeded phase sample 3 counts 263 for code 5 and 256 for code 6 and keeps code 6. Halving the step moved the ratio by 0.036 at sample 3, the worst of these runs, against a tenth of its margin of 0.038. The free-run periods at ff_hot move by 8 to 15 ps at half the step, and the ratio divides a few picoseconds by a step of about 0.47 ns, so it is the most step-sensitive figure of the trim bench.
