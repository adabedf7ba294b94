# CI over its CPU budget

The first whole circuit signed off in 110 CPU-minutes. With the extracted detcore (196 transistors, 124 resistor and capacitor units and 452 wiring capacitors in place of 51 devices) and the reworked forward path, every RF time point costs about 9 ms on an idle core and up to 17 ms on a loaded machine, against about 2 ms before. The clean-clone run of the last revision took 6038 s of wall time, and single runs of the loop and step benches at tt took 49 and 46 CPU-minutes on a loaded machine. The budget is 150 CPU-minutes for the whole run on an idle machine.

Attempt 1 gave startcal a 100 ns ceiling between clock edges (its figures moved by under 1 uV) and raised every bench's time limit.

Attempt 2 reshaped the benches where the figures allowed it:

- The step and maxout benches run the core of the circuit without the logic. The bench holds the logic's outputs at their levels after calibration, with the trim at the reset code, so neither bench spends 210 us of 1 MHz clock edges on a search whose code its figures do not need. The top level was split into andpowerloop_logic and andpowerloop_core for this, and the product netlist is the two together.
- Without the search both benches start from the operating point, and the simulator's own step control then chose 10 to 12 points an RF period on this circuit. At that density the step bench read 0.1 dB of overshoot where fixed steps read under 0.01 dB, and maxout settled into an unbalanced state with H2 at -31 to -41 dBc and 0.12 V more drain voltage on one side. A fixed ceiling removes both: 16 points a period in the step bench, whose figures move by under 0.01 us and 0.01 dB from 32 points, and 32 in maxout, whose power and drain voltage move by under 0.01 dB and 15 mV to 64 points (H3 still reads about 0.5 dB below the 64-point figure).
- The loop bench keeps the search at 1 MHz, so it cannot take a fixed ceiling, and its own step control holds about 40 points an RF period. Its holds were shortened to 0.7, 0.7, 0.8 and 0.9 us with 0.3 us windows, from 1.0, 0.9, 0.9 and 0.9 us with 0.4 us windows.
- The detector bench ends at 0.32 us instead of 0.5 us, and reads -10 dBm from 0.12 us, when the filter has settled to within 5 uV.

The clean-clone run of this revision took 71 minutes of wall time on 8 cores, and its bench runs summed 488 minutes with about 10 runs sharing the machine: 254 in the four loop runs, 74 in step, 69 in eight maxout runs, 61 in 24 startcal runs and 20 in eight detector runs. A loop run alone took 44 CPU-minutes at tt beside five other runs. The loop bench cannot shrink much further without a coarser step, which moves its level errors through the detector's per-cycle charge error (design note on the detector RF gate bias), so the budget stays unmet after this attempt.

The CPU time line of .ci/run read zero in that run. `times` ran as the first stage of a pipeline, in a subshell that has no children of its own. It now writes to a file from the script's own shell.

Attempt 3 timed every bench at tt on an idle machine and found where the time goes:

- The loop and startcal benches co-simulate the logic, and ngspice then cuts its truncation tolerance trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log). That, and not the detector, is why the loop bench held about 40 points an RF period: its level errors at tt moved by at most 0.025 dB from trtol 1 to 5. The decks now set `xtrtol`: 5 in loop (12 to 15 points an RF period; the level errors stay within 0.04 dB of trtol 1 at tt, ss_hot and ff_cold), 7 in startcal (no figure moved by 1 uV). At 7 the loop's err_m10_db moved by 0.26 dB at ff_cold, so the loop stays at 5.
- ngspice here defaults to the Sparse solver. With KLU, the benches that hold the extracted core take 28 to 39% less time with the same figures: step 463 s against 764 s, detector 93 s against 130 s, loop 1676 s against 2683 s at trtol 1.
- The maxout bench had read full scale low (design note on the full-scale reading). Starting at full scale, it reads a settled output 0.1 us after RF starts and now ends at 0.5 us instead of 1.0 us.
- The step bench keeps its fixed 16 points an RF period: under the simulator's own step control at trtol 5 and at 3 it had not finished in the time the fixed ceiling takes.
- The detector bench keeps 128 points an RF period: at 64 its output at -10 dBm moved by 0.056 mV, a third of its margin at ss_hot. Step and loop holds keep their lengths: at ss_hot the output is still settling at the end of each hold, and shorter holds moved the settling times and level errors by more than a tenth of their margins.

Single runs at tt after these changes under `signoff sim`, on an 8-core machine with four to eight runs at once: the loop, step, startcal and detector runs took 1688 CPU-seconds together (the loop about 1060 of them), and maxout about 180 s a run. Over the whole run that comes to about 180 CPU-minutes: four loop runs near 70, four step runs 31, eight maxout runs 24, 24 startcal runs 27, eight detector runs 12, and the rest under 15. The CPU time of the whole run is in the README, from the clean-clone run of this revision.

The clean-clone run of 611a9b4, which carries attempt 3, printed 192 min 36 s of CPU time and 31 min 9 s of wall time on 8 cores, with other work on the machine. Its four loop runs took 20 to 24 minutes of wall time each, against 60 to 64 before. The budget stays unmet after three attempts. What is left is set by the rows themselves: the RF benches hold each level for as long as ss_hot needs to settle (0.7 to 0.9 us, about 3,500 RF periods in the loop), at the points an RF period that their figures need (12 to 15 in loop, 16 in step, 32 in maxout for H3, 128 in detector), and every time point of the whole core costs about 10 ms.

The logic's testbench, the flow and the model bench came after attempt 3. The clean-clone run of fd11e1e, which carries them, printed 185 min 53 s of CPU time and 31 min 25 s of wall time on 8 cores. The flow took 2.8 minutes and the model bench 7.5 minutes of it.

The settled level windows of the review of the landed specification (V7) lengthened the loop's holds to 0.95, 0.90, 1.21 and 2.28 us, about 30% more RF time points in each loop run (design note on level errors read from unsettled windows). The same change paid back what the figures allowed: the loop's calibration runs under a 100 ns step ceiling instead of 20 ns (about 7,800 time points before RF instead of 15,100), startcal under 200 ns instead of 100 ns (11% fewer points, figures within 1.1 uV), maxout ends at 0.4 us instead of 0.5 us (figures within 0.01 dB and 1 mV) and the step bench starts its burst 0.18 us sooner (figures within 0.002 dB and 0.002 us). The clean-clone run of 7050cf6 printed 243 min 2 s of CPU time and 49 min 5 s of wall time on 8 cores, against 228 min 57 s for ce4d71c. Its bench runs summed 100 minutes of wall time in the four loop runs (74 in ce4d71c), 45 in step (46), 26 in startcal (32), 19 in maxout (22), 11 in the model bench, 8 in detector and 6 in biasgen, which now drives off through the distributor (3 before). The budget stays unmet.

A further attempt limited `make check` to four simulations at once. Eight runs of the detector bench at tt at once had taken 213 CPU-seconds each against 151 s alone, and four at once 170 s, so the sign-off at eight was thought to pay about 40% for sharing the machine. The clean-clone run of 3311834, which carries that limit, printed 255 min 51 s of CPU time and 79 min 47 s of wall time on 8 cores, against 243 min 2 s and 49 min 5 s for 7050cf6 at eight. The loop runs still took about 25 minutes each, so the heavy benches did not share the machine as the detector runs had, and the limit bought wall time for nothing. It stays in that commit, which CI passed, and is to be taken out again. The run also carries the larger error amplifier pair and the noise and application-condition tests (245 tcltest cases, about 40 s). The model bench takes about 13 CPU-minutes alone at tt (7.6 of them in its closed-loop agreement run at 16 points an RF period and about 2.5 in six modelled bursts in Icarus), and it runs twice, the second time for its planted fault. The budget stays unmet.
