# andpowerloop

andpowerloop is a closed-loop output-power control IP for the 900 MHz GSM band of a handset transmitter on SKY130. It holds a differential PA driver at a set level between -10 and +10 dBm, runs directly from the battery (3.0 to 4.2 V) with 1.8 V control, and nulls its own loop offset at every power-up.

A square-law MOS detector on the output is compared with a matched replica that is driven by the DC set level, so the detector law and gain cancel and the loop regulates the output against a ratio of matched parts. One integrating error amplifier turns the difference into one control voltage. A current-mode distributor routes the control current to two matched driver paths. Each path's bias generator holds a replica of one driver finger that takes the same RF drive through one unit of the input coupling capacitor, so the control current sets the average current of an RF-driven device whatever its conduction angle, and the output amplitude follows the control current almost linearly at every corner. The square-law detector would then make the loop gain grow with the set level, so the integrating resistors switch in three set-level ranges that take that growth back out. A lumped transformer model combines the two drivers into the 50 ohm load. At enable, a successive-approximation search in SystemVerilog trims the loop offset with a 6-bit current DAC, using a StrongARM comparator on the integrator output.

```
 RFINP/N ──┬──────────────┐
           │              │
        ┌──▼───┐       ┌──▼───┐      VBAT
        │driver│       │driver│      centre taps
        │  A   │       │  B   │
        └──┬───┘       └──┬───┘
           └──► combiner ◄┘  (Q = 8, k = 0.7, tuned secondaries)
                   │
                 RFOUT ──► 50 ohm
                   │ MIM divider, a = 0.25
   VSETP/N ─► ┌────▼──────────────┐
              │ detcore           │  detector pair, replica pair, trim DAC
              └────┬──────────┬───┘
                 vdet        vrep
              ┌────▼──────────▼───┐         ┌──────────┐
              │ erramp (integrator)├─vctrl──►│comparator├──► cal_sar
              └────┬───────────────┘         └──────────┘    trim, reset, park,
                   │ vctrl                                    strobe, fwd_en
              ┌────▼────────┐  I_A  ┌───────┐
              │ distributor ├──────►│biasgen├──► driver A gates
              │   (VBAT)    ├──────►│biasgen├──► driver B gates
              └─────────────┘  I_B  └───────┘
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the ports, the operating conditions and every row of the specification as minimum, typical and maximum over the corners and at each corner, with the bench and netlist of each figure, the main curves, the model's figures, the layout and the open items. `make datasheet` writes it from the last sign-off run that `make check` leaves in `build/signoff`, and the committed copy names the run that made it.

Corners are tt (3.6 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_cold (4.2 V, -40 C), with the high passive corners at ss and the low ones at ff. Rows with a mismatch set run 20 fixed-seed samples at tt. "Extracted" means that detcore is the extraction of its layout and every other block its schematic, as in every bench of the whole circuit. The full list of what is not met or not built is `signoff/pending`.

The committed datasheet is from the clean-clone CI run of commit 3311834 (`bash .ci/run`, 79 min 47 s of wall time and 255 min 51 s of CPU time on 8 cores, at most four simulations at once), which ended with `SIGNOFF PASS detcore` and `SIGNOFF PASS andpowerloop`. offset_before_sigma reads 2.04 mV against 2.2 mV since the error amplifier's input pair was enlarged (design note on the offset sample set). The third harmonic misses its stretch limit at ff_cold (-22.0 dBc), and every other row is met.

The step and maxout benches run the core of the circuit without the logic, with the logic's levels after calibration held by the bench and the trim at its reset code (design note on CI over its CPU budget). Maxout starts with the integrator at its rail and the set level above full scale (design note on the full-scale reading). The loop and startcal benches run the logic through d_cosim. `make loopgain` steps the set level by 0.5 dB at -10 and +10 dBm on the core with the logic's levels held, at 16 points an RF period, and reads the crossover from the 63% time and the equivalent phase margin from the overshoot of a second-order loop. Its run in the working tree of 92709c1 (`make loopgain JOBS=2`, detcore extracted), after the error amplifier's input pair was enlarged, gave:

| corner | crossover at -10 dBm (MHz) | phase margin at -10 dBm (deg) | crossover at +10 dBm (MHz) | phase margin at +10 dBm (deg) |
|---|---|---|---|---|
| tt | 1.36 | 67.8 | 1.94 | 69.0 |
| ss_cold | 1.19 | 61.6 | 1.81 | 66.5 |
| ss_hot | 0.72 | 67.0 | 0.97 | 71.1 |
| ff_cold | 2.65 | 62.0 | 3.33 | 64.9 |

The crossover spans 0.72 to 3.33 MHz against the 0.7 to 3.2 MHz planned (0.72 to 3.26 MHz on 7050cf6), and the slowest corner still settles its 3 dB steps in 0.30 us (step bench). Under the simulator's own step control the same steps read up to 18.5% overshoot, so the bench keeps the fixed step.

`make noise` estimates two noise figures from .noise, outside CI (run at all four corners on cdd6f24, detcore extracted). One calibration decision, averaged over its 30 clocks from 4.8 kHz up, carries 13.9 to 15.9 uV rms of vdet - vrep noise, about two thirds of it from the detector core and mostly flicker. Its 3 sigma of at most 0.048 mV added to the 0.188 mV worst residual of the 20-sample set gives at most 0.236 mV against the 0.5 mV limit. The control path puts -139.2 to -143.2 dBc/Hz of AM noise on the output at 20 MHz offset at +10 dBm, mostly from the distributor's output mirror and the biasgens, 12 dB or more above the receive-band noise of the distributed active transformer PA read in 100 kHz (design note on the noise estimates).

`make conditions`, `make supplies` and `make drive` back the application conditions in the datasheet, outside CI, on the core or the whole circuit with detcore extracted. A grounded balun centre tap holds the step rows at ff_cold and costs 3 to 4 degrees of equivalent phase margin. IBIAS may lie from 9.5 to 11.0 uA, VBAT may rise in 1 us or more when it comes before VDD (100 ns when VDD comes first), and each set input presents 4.03 to 5.61 kohm to VCM (design notes on the battery ramp and on the trim step against IBIAS). With EN low the IP draws 0.49 to 0.58 mA from VBAT and 0.70 to 0.83 mA from VDD, because no analog block powers down (design note on EN low as a standby state). At +10 dBm it draws 11.8 to 13.2 mA and 1.07 to 1.34 mA. With the RF drive 3 dB below and above 0 dBm the level error stays within -0.24 to +0.57 dB at every corner, with the logic's levels held and the trim at its reset code.

CPU time is not within its budget of 150 minutes. The run of 3311834 printed 255 min 51 s of CPU time (`CI CPU time`, user and system of every process), against 243 min 2 s for 7050cf6 and 185 min 53 s for fd11e1e. It ran at most four simulations at once, because eight detector runs at once had taken 41% more CPU time each than one alone and four 13% more, but the whole run did not take less CPU time than at eight and took 80 instead of 49 minutes of wall time. The settled level windows (V7) lengthened the loop's holds, and the four loop runs take about 25 minutes each. The RF benches need their holds for the slowest corner and 12 to 128 points an RF period for their figures, at about 10 ms a time point for the whole core, and the model bench (about 13 CPU-minutes) runs twice, once for its rows and once for its planted fault (design note on CI over its CPU budget).

## Crossed corners

The block benches also ran once at the crossings that the specification's ranges allow beyond the locked corners (`make crossed`, configuration `benches/crossed.toml`, outside CI). The figures below are from `make crossed` on this revision (9e8a15a with the startup, biasgen and maxout benches as committed), with detcore extracted and every other block its schematic. The detector and trim DAC rows were rerun at the crossings after the detector fingers were redrawn (f71ffb6), and the startup rows are from the drawing before. The error amplifier row is from `signoff sim build/crossed/crossed.toml erramp` on 208637b, after its input pair was enlarged for the loop offset (design note on the offset sample set).

| corner | process | temperature | resistors and capacitors | battery |
|---|---|---|---|---|
| ss_cold_4v2 | ss | -40 C | high | 4.2 V |
| ss_hot_4v2 | ss | 85 C | high | 4.2 V |
| ff_cold_3v0 | ff | -40 C | low | 3.0 V |
| ff_hot_3v0 | ff | 85 C | low | 3.0 V |
| ss_lowrc_cold | ss | -40 C | low | 3.0 V |
| ss_lowrc_hot | ss | 85 C | low | 3.0 V |
| ff_highrc_cold | ff | -40 C | high | 4.2 V |
| ff_highrc_hot | ff | 85 C | high | 4.2 V |

| row | limit | ss_cold_4v2 | ss_hot_4v2 | ff_cold_3v0 | ff_hot_3v0 | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|---|---|
| detector output at -10 dBm (mV) | >= 4 | 5.36 | 4.12 | 4.41 | **3.38** | 4.38 | **3.34** | 5.40 | 4.16 |
| trim step (mV) | 0.3 to 0.5 | 0.415 | 0.443 | 0.316 | 0.336 | 0.311 | 0.332 | 0.421 | 0.448 |
| error amplifier phase margin (deg) | >= 60 | 91.6 | 91.0 | 84.4 | 80.0 | 81.3 | 78.8 | 95.0 | 92.1 |
| comparator offset, one sample (mV) |  | 2.89 | 2.88 | -3.11 | 3.87 | 2.89 | 2.88 | -3.11 | 3.87 |
| start-up bias ratio | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| start-up bias over its 3.5 uA design value (own row) | 0.6 to 1.4 | 0.75 | 1.00 | 1.01 | 1.34 | 1.02 | 1.36 | 0.74 | 0.99 |
| start-up bias settling (us) | <= 16 | 2.43 | 2.19 | 2.36 | 2.18 | 2.40 | 2.23 | 2.35 | 2.11 |
| driver gate peak at power-up (mV, own row) | <= 300 | 177 | 179 | 172 | 171 | 158 | 168 | 182 | 176 |
| biasgen overshoot (%) | <= 20 | 18.5 | 16.5 | 11.2 | 13.8 | 16.1 | 14.9 | 13.1 | 15.0 |
| biasgen bandwidth (MHz) | >= 21 | 52.2 | 39.0 | 52.4 | 38.9 | 62.0 | 39.5 | 45.1 | 31.6 |
| output with fwd_en low (dBm) | <= -45 | -58.2 | -59.7 | -56.2 | -56.9 | -56.4 | -57.5 | -57.9 | -58.9 |
| forward path recovery (ns) | <= 100 | 51.2 | 45.7 | 42.3 | 36.8 | 45.7 | 40.1 | 47.9 | 41.2 |
| maximum output (dBm) | >= 10 | 14.87 | 14.43 | 12.64 | 12.40 | 12.58 | 12.27 | 14.80 | 14.44 |
| peak driver Vds (V) | <= 5.0 | 4.24 | 4.00 | 3.62 | 3.46 | 3.72 | 3.54 | 4.09 | 3.88 |
| H3 at full power (dBc, stretch) | <= -25 | -26.8 | -27.5 | **-23.8** | **-23.3** | -25.1 | **-24.2** | -25.9 | -26.9 |

Two cases fail and are listed in `signoff/pending`. The detector output falls to 3.38 and 3.34 mV at 85 C with the low resistor corner (ff at 3.0 V and ss), where the low load resistor and the mobility at 85 C add up; the gate resistance of the redrawn fingers takes a further 0.1% there. H3 misses the stretch limit at both fast crossings at 3.0 V and at ss with low passives at 85 C. A third failure was mended earlier: with VBAT up before VDD the distributor's level shifter settled with the forward path enabled, and at ss_cold_4v2 the driver gates reached 0.91 V for about 40 ns when VDD came up. The level shifter now falls to off whenever neither of its inputs is driven (design note on the power-up order), and the own row startup_driver_gate holds the gate peak at every corner. The start-up bias over its design value reads up to 1.36 at the low resistor corners at 85 C, inside its 0.6 to 1.4 bounds. The comparator's single-sample offset has no row. Peak Vds at the 3.0 V crossings is at 3.0 V, the others at 4.2 V.

## Calibration logic

The ports, the power-up sequence and the calibration search are described in the datasheet. A burst is armed by a latch that is transparent while TXEN or EN is low and takes CALDONE, so that with TXEN already high at CALDONE the integrator stays parked and fwd_en low until TXEN has fallen and risen again. The latch needs no clock. The logic has its own testbench (`tb/`, `make logic`), which runs cal_sar against a behavioural front end: an offset in vdet - vrep, the integrator with a gain of 300 and the comparator with a 6 mV offset of either sign. It checks the kept code at offsets 0.1 step either side of every code boundary (codes 0 and 63 included), the 16 + 6 x 32 schedule of reset and strobe, EN dropped at seven points of the search, bursts with the clock stopped after CALDONE, TXEN held high across CALDONE, a TXEN pulse during the search and the trim override. A second bench starts every register unknown and counts unknown outputs after reset. `flow/` takes cal_sar through the OpenROAD flow scripts on sky130hd (`make flow`), timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5% derate at the 1 MHz clock. EN, TXEN and the override change on the falling clock edge, as in every bench, and cmp arrives at most 50 ns after the rising edge. The arming latch has no clock, so the path from CALDONE to it is bounded at half a clock, before TXEN can rise.

## Real-number model

`model/andpowerloop.sv` models the loop in real numbers, one step for each RF period, and gives the output power of every period in dBm. TXEN and the set level drive it as they drive the IP: TXEN low parks the integrator at vth and forces zero forward current. The model bench (`scripts/model.tcl` with the decks in `benches/model/`) takes every parameter from short block simulations at the corner where it runs, fits it in Tcl and writes it into a parameter include in the run's folder, then compiles the model with Icarus. Nothing is carried over from an earlier run.

| part | law in the model | block simulation |
|---|---|---|
| detector | vdet falls by A^2 (d0 + d1 A + d2 A^2) for the amplitude A at RFOUT | detcore with the error amplifier parked, RF from 50 ohm in 14 steps of 50 ns from -20.5 to +13 dBm, 16 points an RF period |
| replica | vrep falls by w^2 (r0 + r1 w + r2 w^2) for the set level w at the pins | the same front end with RF off, DC sweep of the set level |
| detector filter | one pole on vdet and the same on vrep | the responses to the RF steps |
| integrator | dvctrl/dt = K (vdet - vrep + offset), K in three set-level ranges, clamped at its rails | front end with RF off: drift at zero input and at about 2 mV, each range selected through its own set level; range thresholds from a DC sweep and rails from 200 mV of input, error amplifier alone, with its bias current, VCM, the park level and the quiescent vdet and vrep taken from the front end's operating point |
| park level and dead zone | vctrl held at vth while TXEN is low; no current until the V-to-I threshold | vth at the operating point; threshold from the V-to-I fit |
| distributor | I = g x / (1 + (g x / Ifs)^n)^(1/n) with x = vctrl - threshold | DC sweep of vctrl with the forward path as its load |
| biasgen gate node | one pole on the control current | mean driver gate voltage after steps of vctrl with RF on |
| driver and combiner | amplitude against control current, between 14 measured points | the forward path with RF on, vctrl stepped down from full scale, 16 points an RF period; with fwd_en low, the output 220 ns after the edge |
| tuned load | one pole on the amplitude | the amplitude after the same steps, with the gate pole known |
| residual offset | a constant added to vdet - vrep | the drift at zero input with the trim at its reset code, for the agreement run; +0.5 and -0.5 mV, the limit after calibration, for the bursts |

The bench then runs the core on transistors as the step bench does (logic levels held, trim at the reset code, 16 points an RF period) through +10, 0, -7 and -10 dBm in 2 us, and the model through the same set-level sequence. agree_db is the largest difference in output level over the last 150 ns of +10, 0 and -10 dBm and over the per-period level every 50 ns through the 3 dB step from -7 to -10 dBm.

Six GSM bursts follow in the model, at +10, 0 and -10 dBm with the offset at +0.5 and -0.5 mV. TXEN rises 20 us before the useful part (542.8 us) with the set level at zero. The set level rises as a raised cosine over 8 us to 3 us before the useful part and falls the same way from 3 us after it, and TXEN falls 16 us after it. Each burst is held to the power-versus-time template of 3GPP TS 45.005, Annex B, against its own mean level over the useful part, in blocks of 18 periods that are held to the strictest limit within them. `scripts/mask.tcl` lists which points of the template were typed in from where. mask_margin_db is the smallest margin of the six. The +10 dBm burst with +0.5 mV is written to `model_burst.dat` in the run's folder (time, power, upper and lower limit).

The datasheet holds the model's figures from the run that made it: its levels beside the transistors', the largest difference in the step, and each burst's margin. A `signoff sim` run of the bench took 6.2 CPU-minutes on a lightly loaded machine and 9.3 on a loaded one, of which the transistor run took 3.5 minutes, the six modelled bursts 70 s and the block simulations 85 s on the lightly loaded machine.

In the run of ce4d71c (model bench at tt, detcore extracted), agree_db is 0.118 dB and mask_margin_db 1.00 dB. The smallest margin of every burst is that to the +1 and -1 dB lines of the useful part, because the modelled level is flat there. Outside the useful part the smallest margin is 2.27 dB, at 18 us before it with +0.5 mV, where the offset holds the output at -19.3 dBm against the -17 dBm floor. With -0.5 mV it is 4.00 dB, on the +4 dB line. The model's output with TXEN low is -58.4 dBm, the level 220 ns after fwd_en falls. The output then settles lower (-70.9 dBm from the operating point of the transistor run, in the run of fd11e1e). The model has no start-up delay of the forward path from zero current (design note on the forward law and the start from zero current).

## Building and running

The project needs the tools of its machine: ngspice 45 with the XSPICE code models and Icarus co-simulation (`ivlng`), xschem, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic, netgen, Tcl with tcltest and tcllib, make, gnuplot, and the sky130A PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off tool installed on the machine, which judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make check` | the test command: builds the netlists and the logic, runs the Tcl measurement tests, runs `signoff run` on `signoff/andpowerloop.toml` and prints `signoff/pending` |
| `make typical` | the whole circuit on transistors at the typical corner, enable through calibration, then +10, 0, -10 and -15 dBm |
| `make startcal` | power-up with RF off at the typical corner, with 20 mismatch samples; prints the trim code found, the residual and the offset before trim |
| `make corners` | every corner bench at tt, ss_cold, ss_hot and ff_cold, one log each in `build/runs/` |
| `make mismatch` | the 20-sample mismatch sets of startcal and the comparator |
| `make layout` | draws detcore with `layout/detcore.tcl` in Magic, then runs `signoff run` on `signoff/detcore.toml` (DRC, LVS, extraction, the detector row on the extracted core) |
| `make crossed` | the block benches at the crossed corners of `benches/crossed.toml`, outside CI; table in `build/runs/crossed.md`, and an error exit when a row is missed at a crossing |
| `make loopgain` | 0.5 dB set steps at -10 and +10 dBm at every corner for the loop's crossover and phase margin, outside CI |
| `make noise` | the decision noise of the calibration and the control path's amplitude noise at 20 MHz offset, estimated from .noise at tt and ss_hot (`NOISE_CORNERS` for others), outside CI; table in `build/runs/noise.md` |
| `make conditions` | the application conditions outside CI: the step and small-step benches at ff_cold with the balun centre tap grounded beside floating, the trim DAC at IBIAS from -6 to +15% at ff_cold and ss_hot, battery ramps of 100 ns to 10 us in both supply orders at every corner, and the set inputs' resistance; tables in `build/runs/conditions.md` |
| `make supplies` | the mean VBAT and VDD currents with EN low, with TXEN low after calibration and at +10 dBm, at every corner, outside CI; table in `build/runs/supplies.md` |
| `make drive` | the level error at +10, 0 and -10 dBm with the RF drive 3 dB below and above 0 dBm, and full scale with it 3 dB low, at every corner, outside CI; table in `build/runs/drive.md` |
| `make logic` | the self-checking testbench of cal_sar and the reset test in Icarus |
| `make flow` | cal_sar through the OpenROAD flow, with violations and the worst setup and hold slack of both corners |
| `make model` | the model bench at tt: block simulations, the fitted model against a closed-loop transistor run and the modelled GSM bursts; prints the model's levels beside the transistors' |
| `make datasheet` | writes `doc/datasheet.md` and its plots in `doc/datasheet/` from the last sign-off run in `build/signoff`, with gnuplot, and redraws `doc/detcore_layout.png` from the GDS with KLayout |

`make check` signs off `signoff/detcore.toml` before `signoff/andpowerloop.toml`, because every bench of the whole circuit simulates the extracted detcore. `.ci/run` installs what the distribution serves (Tcl with tcllib, make, gnuplot-nox and its fonts), checks for the machine's EDA tools, runs `make check` and then `make datasheet`, and prints its own wall time and the CPU time of the whole run.

## Layout of the sources

| folder | contents |
|---|---|
| `xschem/` | one schematic and symbol a leaf cell, netlisted by make into `build/xschem/` |
| `layout/` | `detcore.tcl`, the Magic script that draws the detector core |
| `spice/` | the hand-written top level, `andpowerloop` and its 1.8 V domain `andpowerloop_control` |
| `rtl/` | `cal_sar.sv`, the calibration search, burst control and trim override |
| `benches/` | the ngspice decks that the sign-off runs, their shared bench sources, and in `benches/model/` the block decks of the model bench |
| `tb/` | the testbench and the reset test of cal_sar, with the behavioural front end |
| `flow/` | the flow configuration, constraints and report script of cal_sar |
| `model/` | the real-number model of the loop and its testbench in SystemVerilog |
| `scripts/` | the Tcl measurements that the decks' post steps run, the model bench with its fits and the GSM template, and the datasheet generator |
| `tests/` | tcltest cases for the measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet with its template and plots (generated by `scripts/datasheet.tcl`), the design review table, the design notes and the detcore layout plot with its generator |
