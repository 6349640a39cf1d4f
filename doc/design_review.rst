Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it. A second reading of the plan and the specification followed. Each finding below names its failing case, the fix taken in the design and the test or run that now covers it. Runs are named as the sign-off command makes them (``signoff run signoff/snipad.toml``, or ``signoff sim signoff/snipad.toml BENCH``), and every figure comes from the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 100 kOhm Rq feeds up to 23 uA at ff_hot, above the 10 uA latching current, so an avalanche never ends and Mr fights it at recharge.
     - serious
     - Rq is four 80 um res_high_po segments (about 300 kOhm, under 8 uA at every corner). MQ clamps the node to about 3 mV in mid hold-off.
     - quench bench at every corner (rows quench_delay and quench_clamp, hold_ua printed); hazards bench, photon in mid hold-off
   * - R2
     - An untrimmed recharge pulse of 2.1 to 2.4 ns at ss_cold lets a counted photon land on a released MQ and latch.
     - serious
     - The reset ramp is about 0.9 ns at tt, and MQ release to re-arm is 1.1 ns at tt and 1.4 ns at ss_cold. MR waits for the MQ gate through the recharge gate.
     - hazards bench at every corner (rows rearm_window and reset_pulse), photons 2.05 ns before and after re-arm
   * - R3
     - A photon 0.2 ns into the recharge at ss_cold can leave det high at re-arm, and the pixel stays clamped.
     - serious
     - A recharge phase latch discharges the hold-off ramp for the whole phase. If det is still high when the phase ends, MQ clamps again and the ramp starts again.
     - hazards bench: the photon 0.2 ns into the recharge, and a recharge held down by a bench sink, each followed by a photon 10 ns after the last re-arm that must count
   * - R4
     - The trim step was judged on a favourable base.
     - serious
     - Every step and the span are divided by the dead time at the untrimmed code (see S2 below).
     - tests/test_measure.py, synthetic table 1.3 + 19.7 x 1.36/(1 + 0.036 k) ns (4.43% on the untrimmed base); trim_sweep bench
   * - R5
     - The kit's resistor and capacitor corners put the untrimmed dead time outside the trim reach.
     - serious
     - The hold-off goes as Rref x Ch, so its spread is that of res_high_po and the MIM capacitor, and mobility does not enter it. Code 11 is the untrimmed code.
     - trim_sweep bench at ss_cold and ff_hot; the table in README.md
   * - R6
     - res_high_po against mobility moves the hold-off by 10% over temperature, and a VDD-referenced trip adds 10% over supply.
     - serious
     - The trip level is the unit current in a res_high_po reference and the ramp current is the same unit times the code, so the hold-off is a ratio of mirrored currents times Rref x Ch. The bias resistor is mostly n+ diffusion.
     - reset bench at tt over 0 and 70 C and over 1.62 and 1.98 V (README.md); trim bench at the four supply and temperature extremes of every corner
   * - R7
     - The hold-off trip lasted 0.1 to 0.2 ns at ff_hot, shorter than the reset hand-over.
     - moderate
     - The trip sets the recharge phase latch, which holds the phase until the reset ramp ends it.
     - count bench at ff_hot; hazards bench
   * - R8
     - The free-run offset varies from -0.1 to +0.3 ns and the search assumed it constant.
     - moderate
     - The offset is a constant of the design, derived at tt (V3 below), and the trimmed rows judge the spread that it leaves.
     - trim bench, free_run_offset_ns printed for every run; rows dead_time_trimmed and dead_time_trimmed_mismatch
   * - R9
     - Keeping a bit while the count is at or above the target rounds up every time.
     - moderate
     - The search keeps the nearer of the code of the bit trials and the next code up. The next code up is the trial of the lowest bit that was dropped, so its count is already known, and a sixth trial runs only to count code 0 when no bit was kept.
     - tests/test_trim_search.py, targets 270 and 264 where the next code is nearer
   * - R10
     - Switched-off DAC units change the ramp node capacitance with the code.
     - moderate
     - Every group is steered to the ramp or to VSS. The steering switches are sized in proportion to their group, so the charge on a group's drain scales with its current and the time it costs does not depend on the code.
     - trim_sweep bench, step_min_pct and span_pct

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The hold-off ramp was cleared only when det fell, so a failed recharge left the pixel clamped for good.
     - serious
     - The recharge phase latch (set by the trip level, cleared by the reset ramp) discharges the hold-off ramp through the whole phase, whatever det does.
     - hazards bench case with the recharge held down, followed by a photon that must count
   * - S2
     - Steps divided by the longer code of their pair hid a miss of the 4% limit.
     - serious
     - Steps and span share the untrimmed base. The base current is 33 units and the trip reference falls by a quarter unit a code step, which cancels the fixed part of the dead time, so the law is close to a pure 1/(33 + k).
     - trim_sweep bench (rows trim_step, trim_span and their mismatch rows); tests/test_measure.py

Design changes found on the way
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Switching the common source of the trim units kicked PBIAS by 0.2 V and starved the ramp.
     - serious
     - The units conduct all the time and are steered at their drains (doc/notes/trim-dac-supply-switch.md).
     - quench and trim_sweep benches
   * - D2
     - The PMOS threshold of the kit near 1 V leaves a PMOS comparator pair no headroom at 1.62 V.
     - serious
     - Low-threshold NMOS pair, idle output held low, skewed second stage (doc/notes/holdoff-comparator.md).
     - trim bench at ss_cold
   * - D3
     - A tenfold MQ length moves the quench delay by only 0.15 ns, because the diode quenches passively through Rq.
     - moderate
     - The clamp level is held to its 5 mV budget by the row quench_clamp, which catches the fault (doc/notes/quench-fault.md).
     - faults long_quench and long_quench_clamp
   * - D4
     - Free-running periods varied by about 0.4 ns from cycle to cycle. The gate-line kick first blamed for it does not exist, because the spread came from the simulation step (V2 below).
     - moderate
     - The trim steps are taken from single-photon dead times, and every timing bench resolves its edges (V2).
     - trim_sweep bench; make timestep (doc/notes/timestep.md)

Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists, running single benches and reading their waveforms. Every figure below is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The hold-off ramp jumped by 166 mV (25% of the trip level) at tt when the discharge let go, because the charge of the 13.86 um steering switch stayed on the ramp. The step grew with VDD and made most of the supply term.
     - serious
     - A hold switch keeps the ramp at VSS until every steering switch is on, and lets go slowly, so the switch charge drains to VSS. The base switches are 0.84 um and every group switch 0.42 um (doc/notes/ramp-start-charge.md). In the drawn core the steering is static, set by the code alone, so no steering switch moves when the ramp starts, and the hold switch, now beside the discharge switch in the hold-off block, lets that switch's charge drain to VSS (doc/notes/layout-fifth-cut.md).
     - ramp_start bench, row ramp_start (at most 2% of the trip level at every corner and supply end)
   * - V2
     - Free-run periods spread by 0.26 ns at a 50 ps step and by 0.004 ns at 10 ps, so the search target came out one code off.
     - serious
     - The sign-off configuration sets reltol=1e-4, which puts the edges at the same place at any step up to 200 ps, the largest step of the Python benches (doc/notes/timestep.md). At tt and code 11 a single-photon dead time moved by 10 ps between a 5 ps and a 200 ps step, against 80 ps at the default tolerance. Python benches take their step from benchlib.tran_step and decks from the parameter tstep, so a run can be repeated at half the step.
     - make timestep (doc/notes/timestep.md)
   * - V3
     - The search target was taken from a single-photon run on the same die, which a tester can not make.
     - serious
     - The target is an input port of snipad_trim and a constant of the trim bench. It was 260 ticks (a free-run offset of 0.30 ns derived at tt by make target on the schematic); on the extracted core it is 265 ticks (an offset of 0.71 ns, make target at tt). The trimmed rows judge the spread that the constant leaves.
     - trim bench at every corner, supply and temperature end and mismatch sample; tests/test_trim_search.py
   * - V4
     - The trim law had about 3% joint margin on step and span, and once the ramp started clean (V1) the span fell to 19.8% at tt, because about 10 ns of the dead time did not scale with the ramp current.
     - serious
     - Group switches of one size, so the selected drains no longer add capacitance in proportion to the current. A PMOS-input comparator whose delay does not grow as the trip level falls. A base of 80 units and a trip reference that loses one of its 71 units a code, untrimmed code 13 (doc/notes/trim-span.md, Attempt 4). In the drawn core the group switches stand on the source side of two shared cascodes, so no selected group adds the wiring of its line to the ramp (doc/notes/layout-fifth-cut.md).
     - trim_sweep bench at every corner and over 10 samples at tt
   * - V5
     - Monotonicity passed at ff_hot on a 3.5 ps step while steps moved by 7 ps with the simulation step.
     - moderate
     - The sweep resolves its steps (V2). The smallest step is now about 1.5% of the dead time at every corner.
     - trim_sweep bench at half its step (make timestep)
   * - V6
     - INJ released 0.3 ns after a re-arm left SENSE at 0.89 V without a detection, for about 100 ns.
     - moderate
     - An injection latch drives MINJ. It is set only on an armed pixel and cleared by the detection, so a started injection always runs to a detection (doc/notes/injection-latch.md).
     - hazards bench, INJ released at seven phases of the free-running loop
   * - V7
     - The recharge phase latch powered up set, so MR was on for several microseconds of the supply ramp.
     - moderate
     - A bias detector holds the latch clear until PBIAS has moved away from VDD (doc/notes/phase-latch-power-up.md).
     - startup bench, which fails if MR is on or the hold-off runs after the bias has settled
   * - V8
     - The start-up bench drove TRIM and INJ at the full supply during the ramp and judged settling against a value that was still moving.
     - moderate
     - The fixture's inputs ride the supply node. The final value is checked to be steady, and the bias counts as settled within 1% of it (doc/notes/startup-settling.md).
     - startup bench
   * - V9
     - reset.sp ran code 10 while the documents spoke of code 11.
     - minor
     - benches/untrimmed.spice holds the untrimmed code once, and every deck and Python bench reads it.
     - tests/test_untrimmed.py; reset, quench, idle, startup and ramp_start benches


Review of the drawn core
------------------------

The drawn core was reviewed by reading its netlists, layout script and notes, and by single-bench and probe runs on the extraction and on the schematic. Figures are from the extracted core unless they name the schematic. Findings that a later stage of the design mends stand as open, with the figures that the review measured.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The search ran on a table of periods built by the DAC law from the single-bit runs, and the table was not the loop. At ss_cold it chose code 26 (table 20.63 ns), where the loop runs 19.63 ns (251 ticks against 265). The law missed its own bit runs by +0.04 to +0.62 ns, because the comparator's delay after the crossing (about 3.7 ns at code 0 at ss_cold) follows the ramp's slope, and most of the 0.71 ns free-run offset was this error.
     - serious
     - The trim bench runs snipad_trim in Icarus against the transistor loop. The logic asks for a code, the pixel is simulated free-running at that code on the same netlist and sample at 27 C and 1.8 V, and the search runs again with the new period, so every trial's count comes from the loop itself (benches/trim_search.py). The target was derived again from the measured free run at tt and the untrimmed code (`make target`: 21.623 ns free-running against 21.365 ns for one photon, an offset of 0.26 ns, 259 ticks). At ss_cold the search now finds code 25 (257 ticks in the last whole run, code 24 gives 264). The model's DAC law (model/deadtime.py) carries the comparator's delay after the crossing as t_0 + a V + V_od / S, and meets the transistor free runs within 0.56% at every corner (model bench).
     - trim bench at every corner, supply and temperature end and mismatch sample: rows search_residual and search_residual_mismatch (the found code within half a step of the target, against the neighbour that the search measured across it), and every trimmed row rerun with the codes found this way; model bench, row model_agreement
   * - W2
     - The timing rests on loads that the schematic does not show. One photon at tt takes 17.91 ns on the schematic against 21.40 ns extracted (22.84 against 27.65 ns at ss_cold, 13.51 against 15.97 ns at ff_hot), and the schematic's recharge pulse (0.54 ns at tt, 0.43 ns at ff_hot) misses its 0.6 ns minimum.
     - serious
     - In part. The reset ramp rests on a 134 fF MIM, five times its drawn wiring, with thirteen PBIAS units of L = 0.35 um, and the reset trigger's output reaches the phase latch on a short hop instead of the core bus. The recharge pulse meets its row on the schematic (0.65 to 1.08 ns) and on the extraction (0.81 to 1.28 ns), which is about 20% longer. The hold-off ramp capacitor is 12.2 x 12.2 um, and the DAC has 64 base units (80 before) beside its 40 fixed reference units, which widens the code's span of hold-off from 2.46 to 2.63 to 1, so the schematic alone reaches 20 ns at every corner (code 0 at ff_hot gives 20.85 ns on the schematic, code 31 at ss_cold 18.77 ns on the extraction). A cut with 72 base and 36 reference units spanned 2.66 to 1 but gave a 5.14% step at ff_hot between codes 30 and 31 (trim_step row, at most 4%), because the comparator trips early at the lowest trip levels, so the reference kept its 40 units. The hold-off's logic and comparator nodes still carry the wiring of the present layout, and one photon at the untrimmed code takes 18.58, 23.12 and 14.89 ns on the schematic against 22.45, 28.36 and 18.02 ns extracted at tt, ss_cold and ff_hot, 21% to 23% longer (doc/notes/reset-ramp.md, doc/notes/schematic-extraction.md). The 5% agreement is left to the redraw.
     - `make schematic-extraction` (doc/notes/schematic-extraction.md); hazards bench on the schematic and the extraction, rows reset_pulse and rearm_window
   * - W3
     - The layout covers 46,609 um2 (46% empty) against 3,600 um2 planned, with 2,567 fF of wiring and 218 dummies for 182 units, drawn by a netlist-driven placer and channel router.
     - serious
     - Open. The core is to be drawn again by a short hand-placed script.
     - signoff/core.toml (area, DRC, LVS)
   * - W4
     - PBIAS carries about 5.6 pF of unit gate fed by about 1 uA. With a 0.2 us supply ramp at ss_cold the bias sits in its zero state until 0.6 us, the injector overshoots, and VREF settles to 1% 4.7 us after the ramp.
     - serious
     - The loop runs on its own gate line PLOOP, and an output branch at twice the bias current (two copies of M3 fed by a replica of M2 and its resistor) drives the unit gate on PBIAS, so PBIAS keeps the loop's voltage at every corner. A gate capacitor to VDD lifts START with the ramp, the injector into PLOOP is W=0.42 L=4 and lets go once MS2, at eight times the W/L of M1, sees the loop current, and a current-limited injector slews PBIAS until the output line carries a fifth of its current. After a 0.2 us ramp the bias settles within 0.844 us at ss_cold on the core as it was (0.970 us at ss_hot, the worst crossing), after a 10 us ramp before the ramp ends, and the idle current rises to 30.78 uA at tt. With the repaired hold-off, whose tail line adds about 3 uA, run H gives 1.062 us at ss_cold and 32.00 uA idle at tt, and the crossings give at most 1.192 us (ss_hot) (doc/notes/bias-startup.md).
     - startup bench, and startup_fast bench (0.2 us ramp) with its row of the project's own; both at the crossings
   * - W5
     - Each photon kicks VREF by +8.7 mV (1.6%) at the trip and -5.9 mV after re-arm, and the comparator tail floats while idle, so the dead time depends on the time since the last photon.
     - moderate
     - Most of the kick came through PBIAS: the tail source's drain swung each time its switch closed, and its gate-drain capacitance moved every unit current, the reference current among them. The tail source now hangs on a line of its own (PT, a PMOS diode fed from NBIAS), the tail is held at VSS while idle, and CREF is 28 x 28 um. On one photon at the untrimmed code VREF now peaks 1.7, 1.2 and 2.3 mV above idle at tt, ss_cold and ff_hot on the extraction (tree of run H), against 8.7, 5.4 and 11.0 mV (doc/notes/trip-reference-kick.md). The free-run offset at tt fell from 0.26 to 0.10 ns (`make target`). A photon 25 ns after the previous re-arm gets the isolated dead time within 0.21% to 0.35% at the three corners (run H, row second_photon, at most 1%). The row was also run on the design before the change, which met it (0.07% at worst), so the row records the property rather than catching this fault; the slower drift over ten cycles of a free run is the open item Y2.
     - second_photon bench (a photon 25 ns after re-arm), its row of the project's own
   * - W6
     - The comparator trips 18 mV before the ramp reaches VREF at ff_hot, and its delay after the crossing follows the slope, an uncompensated part of the dead time.
     - moderate
     - Unmet after three recorded attempts (doc/notes/comparator-delay.md), and listed in signoff/pending. With its tail on its own line the comparator no longer trips early at ff_hot. The delay after the crossing at the untrimmed code is 1.83, 2.82 and 1.17 ns at tt, ss_cold and ff_hot on the extraction (0.80, 1.17 and 0.51 ns on the schematic). A resistor-loaded preamplifier took it to -0.24 to +0.59 ns on the schematic at codes 0, 13 and 31, but the wiring of the present layout on its outputs gave 2.2 to 3.0 ns extracted and put the trim out of reach at ss_cold, so it waits for the compact redraw. Because the search runs on the loop, the delay does not move the found code away from the target.
     - scratch single-photon probe runs recorded in the note; trim bench (W1)
   * - W7
     - The supply current while counting is stated nowhere: 142 uA during the ramp, 221 uA over a dead time and 258 uA free-running at tt, against 28.5 uA idle.
     - moderate
     - The model gives the mean supply current against count rate, I = I_idle + Q m, from the armed idle current and the charge of one detection above it (4.83 pC at tt, most of it while the hold-off ramp runs). At tt it is 33 uA at 1 Mcps and 187 uA at 100 Mcps of photons, and transistor trains at 10, 30 and 100 Mcps lie within 0.1 uA of the law at their own counted rate. The datasheet states it.
     - `make count-rate` at tt (doc/notes/count-rate.md)
   * - W8
     - The ramp is at 6.4 mV at re-arm (1.2% of the trip level against 0.5% planned), because about 15 uA of base and trim current sinks through the discharge and hold switches while idle. NBIAS reaches no device in the core.
     - minor
     - The base line goes to the ramp cascode only while the ramp runs and to the dump cascode while idle (MSRUN and MSIDLE, with a local inverter of GATEB), so the idle ramp sits at a few nV on the extraction. The ramp at re-arm is still 1.4 to 6.5% of the trip level, because the discharge switch has only the recharge pulse to empty the capacitor; the hold switch keeps it at VSS until the next ramp starts, which the ramp_start row judges. NBIAS now feeds the comparator's tail line.
     - second_photon bench (idle ramp and ramp at re-arm, recorded); ramp_start bench
   * - W9
     - The step halving ran at tt only, while the largest trim steps are at ff_hot and in one mismatch sample at tt. The README put the schematic's single-photon dead time at about 14 ns.
     - minor
     - `make timestep` also halves the step of the trim sweep at ff_hot and over the mismatch samples at tt up to the worst one (doc/notes/timestep.md). The schematic figure was measured again: 17.91 ns at tt.
     - make timestep

Review of the search, logic, model and whole loop
-------------------------------------------------

The search on the loop, the logic, the flow, the whole loop, the model and the datasheet were reviewed by reading their benches, logic and notes and by single-bench runs at one corner. No serious fault was found. Figures are from the extracted core with the bias as a schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The search-residual rows could not fail. The residual came from the same integer counts that the logic used to keep the nearer of two codes, so it was at most half a step by construction. At ff_hot sample 3 code 5 runs 20.4971 ns and code 6 runs 20.0474 ns against a target of 259 ticks (20.234 ns). The fixed loop phase of the trim testbench rounded both counts to a tie (262 and 256), code 5 was kept 0.58 steps from the target, and the row printed 0.50.
     - moderate
     - The residual is taken from the simulated periods of the found code and its measured neighbour against the target period. The trim testbench shifts the loop by a phase drawn for each trial from a seed of the corner and the mismatch sample. The rows judge the residual as a share of the resolution of a 256-cycle count, half a step plus one tick (search_residual_ratio, at most 1). At ff_hot sample 3 the seeded search keeps code 6, 0.42 steps from the target, ratio 0.62 (doc/notes/search-residual.md). In run G the largest ratio is 0.83 at ss_cold sample 8, where the counts of codes 24 and 25 lay equally near and the longer code was kept.
     - tests/test_trim_search.py (20.4971 and 20.0474 ns at 259 ticks give 0.585 steps for code 5); trim bench at ff_hot over the supply and temperature ends and samples 1 to 3, at 200 and 100 ps; rows search_residual and search_residual_mismatch in every whole run
   * - Y2
     - Each trial's period is the mean of cycles 2 and 3 of a free run from the armed pixel, while the logic counts after 256 cycles, and the loop has not settled by then.
     - minor
     - Recorded at the found codes at 27 C and 1.8 V: ss_cold code 25 runs 20.121 ns in the trial against 20.089 ns from cycle 10 to 48 (+32 ps, 0.41 tick), ff_hot code 5 runs 20.410 against 20.389 ns (+21 ps, 0.27 tick) (doc/notes/trial-settling.md). The cause is the slow recovery of VREF and the comparator tail (W5). After the hold-off repairs the trial runs short instead: -71 ps at ss_cold (code 26) and -101 ps at ff_hot (code 9), 0.9 to 1.3 ticks, on the tree of run H, and the settled cycles spread by about 50 ps. A scratch free run puts the change in the ramp and ties it to the new bias: with the run-G bias the same run gives +4 ps, while steering, the tail's idle state, local bias lines, a stiffer output branch and a held-off injector do not bring it back; the cause has not been found (doc/notes/trial-settling.md). The 5 ps aimed at is not met, and the item stays open.
     - `make settling`
   * - Y3
     - The whole loop's time reversal at reltol 3e-4 (run F) was avoided by keeping reltol 1e-4 in its deck, not removed. The fixture's AND gate keeps OUT from the logic after INJ falls, so photons on the product's direct OUT-to-loop connection after a search were never simulated.
     - moderate
     - The time reversal stays a listed case of the simulator with its cause in doc/notes/whole-loop.md, and the deck keeps reltol 1e-4. The logic bench drives the loop input after done with ten patterns (3 to 300 ns, edges on and beside a clk edge, a seeded random train) after a found code, both ends of the range and a watchdog fault, and checks every clk cycle that trim, done, busy, inj and fault hold. Three altered copies of the logic that passed the earlier testbench fail 40 to 49 of these cases.
     - logic bench (row logic_bench); whole loop at every corner in every whole run
   * - Y4
     - The model-agreement figure was mostly in-sample: codes 0 and 16 are rebuilt from their own segments and code 31 lies inside the comparator's fit, and only codes 13 and 15 were out of sample.
     - minor
     - error_pct is taken over codes that no parameter is fitted on (3, 7, 11, 13, 21 and 27), and error_in_sample_pct over the fitted codes is printed apart. Out of sample the model meets the free runs within 0.10% at tt, 0.27% at ss_cold and 1.28% at ff_hot, where codes 21 and 27 run short of the model (`signoff sim signoff/snipad.toml model --corner C`). In sample it meets them within 0.47%, 0.55% and 0.24%.
     - model bench at every corner (row model_agreement); tests/test_model_bench.py
   * - Y5
     - The CPU record (341 CPU-minutes for run F) came from a run with other simulations beside it. The 256-cycle search on the whole loop needs hours a corner and was never finished.
     - moderate
     - The record comes from run G, a whole run alone on the machine: 22.7 minutes on 8 cores, 121.7 CPU-minutes of user time and 108.2 minutes of ngspice analysis (README.md). The full search stays a make target with its cost (`make whole-loop-full`), and `make whole-loop-trial` runs the whole loop with the production prescaler through its first trial at the three process corners. It counted code 16 as 257, 318 and 201 ticks at tt, ss_cold and ff_hot, against 258, 318 and 201 in the trim bench's first trial, in 21 to 24 minutes of analysis a corner (doc/notes/whole-loop.md).
     - `make whole-loop-trial`, recorded; run G
   * - Y6
     - quench_delay ends where MQ reverses the diode's terminal current, while the avalanche still runs, so it understates the delay.
     - minor
     - Open; README.md and the datasheet say so and give the avalanche current's figure.
     - run probe (README.md)
