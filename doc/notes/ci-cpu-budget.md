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
