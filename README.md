# andpowerloop

andpowerloop is a closed-loop output-power control IP for the 900 MHz GSM band of a handset transmitter on SKY130. It holds a differential PA driver at a set level between -10 and +10 dBm, runs directly from the battery (3.0 to 4.2 V) with 1.8 V control, and nulls its own loop offset at every power-up.

A square-law MOS detector on the output is compared with a matched replica that is driven by the DC set level, so the detector law and gain cancel and the loop regulates the output against a ratio of matched parts. One integrating error amplifier turns the difference into one control voltage. A current-mode distributor routes the control current to two matched driver paths, each biased by its own current-to-gate bias generator, and a lumped transformer model combines the two drivers into the 50 ohm load. At enable, a successive-approximation search in SystemVerilog trims the loop offset with a 6-bit current DAC, using a StrongARM comparator on the integrator output.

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

Every figure below is from the transistor-level schematics (no layout is drawn yet), from one full sign-off run of this revision (`make check`, report in `build/signoff/andpowerloop/`). Corners are tt (3.6 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_cold (4.2 V, -40 C), with the high passive corners at ss and the low ones at ff. Rows with a mismatch set run 20 fixed-seed samples at tt. The full list of what is not met or not built is `signoff/pending`.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| maximum output (dBm) | >= 10 | 12.43 | 10.78 | 9.68 | 13.84 | missed at ss_hot |
| level error at +10 dBm (dB) | +-1.5 | 0.16 | -0.18 | -0.37 | 0.40 | met |
| level error at 0 dBm (dB) | +-1.5 | 0.08 | -0.09 | 1.96 | 0.33 | missed at ss_hot |
| level error at -10 dBm (dB) | +-1.5 | 0.19 | -0.01 | 4.27 | -0.85 | missed at ss_hot; limit cycle at ff_cold |
| level error at -15 dBm (dB, stretch) | +-2 | 0.43 | 0.29 | 3.25 | 2.85 | missed at ss_hot and ff_cold |
| step to +10 dBm, settling (us) | <= 0.5 | 0.15 | 0.17 | 0.30 | 0.06 | met |
| step to +10 dBm, overshoot (dB) | <= 1 | 0.01 | 0.01 | 0.05 | 0.00 | met |
| step to -10 dBm, settling (us) | <= 0.5 | 0.14 | 0.14 | 0.90 | 0.90 | missed at ss_hot and ff_cold |
| step to -10 dBm, overshoot (dB) | <= 1 | 0.06 | 0.06 | 0.54 | 20.6 | missed at ff_cold |
| peak driver Vds at 4.2 V (V) | <= 5.0 | 4.07 | 3.85 | 3.55 | 4.43 | met |
| total power at +10 dBm (mW) | <= 70 | 44.9 | | | | met |
| detector output at -10 dBm (mV) | >= 4 | 4.50 | 5.74 | 4.40 | 4.63 | met |
| trim step (mV) | 0.3 to 0.5 | 0.379 | 0.411 | 0.440 | 0.319 | met |
| error amplifier phase margin (deg) | >= 60 | 66.6 | 74.1 | 70.9 | 63.0 | met |
| calibration time (us) | <= 250 | 207.5 | 207.5 | 207.5 | 207.5 | met |
| loop offset after calibration, worst of 20 (mV) | <= 0.5 | 0.23 | | | | met |
| loop offset before trim, sigma of 20 (mV) | <= 2.2 | 2.12 | | | | met |
| comparator offset, sigma of 20 (mV) | < 5 | 3.59 | | | | met |
| harmonics at full power, H2 and H3 (dBc, stretch) | <= -25 | -65, -37 | -63, -32 | -67, -39 | -59, -28 | met |
| output with TXEN low (dBm, own row) | <= -36 | -29.9 | -33.4 | -29.9 | -30.4 | missed |

At tt the loop holds +10, 0 and -10 dBm within 0.2 dB after calibration, which is the main function on transistors. Over corners the first-cut forward path is not closed yet: at low levels the drivers run class C on the RF drive, so the forward gain falls at 85 C and rises steeply at -40 C (design note on the forward gain spread). The model, the logic's own bench and flow, the drawn core and the planted faults are not built yet.

The RF benches leave the time step to ngspice's truncation-error control once RF is on, with a 20 ns ceiling during calibration. The loop bench prints the resulting density, 44 to 58 points an RF period at +10 dBm. On 8 cores the whole of .ci/run took 47 and 51 min in two runs of this design, and its longest single run, the loop bench at ss_cold, took 33 min.

## Ports

| port | direction | range | description |
|---|---|---|---|
| VBAT | supply | 3.0 to 4.2 V | battery: drivers, combiner centre taps, distributor, bias generators |
| VDD | supply | 1.8 V | control: detector, trim DAC, error amplifier, comparator, logic |
| VSS | ground | | the one ground |
| RFINP, RFINN | input | 0 dBm | differential drive from a 50 ohm source through a balun |
| RFOUT | output | -15 to +13 dBm | single-ended into 50 ohm |
| VSETP, VSETN | input | 0 to 1.0 V differential | set level, P = 10 dBm + 20 log10((VSETP - VSETN) / 1 V), common mode at VCM |
| VCM | output | about 0.6 V | detector bias, the common-mode reference of the set-level source |
| IBIAS | input | 10 uA | reference current sunk by the IP |
| EN | input | 1.8 V logic | low holds the forward path off and the logic in reset; a rising edge starts calibration |
| TXEN | input | 1.8 V logic | after CALDONE, high closes the loop and low forces zero forward current and parks the integrator |
| CLK | input | 1 MHz | calibration clock, needed only until CALDONE |
| TRIMOVR, TRIMIN[5:0] | input | 1.8 V logic | trim override for test: while TRIMOVR is high the DAC takes TRIMIN |
| CALDONE | output | 1.8 V logic | high once the trim code is kept |
| TRIM[5:0] | output | 1.8 V logic | the code that the DAC uses |

RF must be present and the set level at zero when TXEN rises, and the set level must be back at zero before TXEN falls. After CALDONE, TXEN acts on the forward path and the integrator through gates only, so CLK may be stopped.

## Operation

On a rising EN the logic waits 16 clocks with the forward path off, then runs six 32-clock decisions, MSB first. In each, the integrator is reset for one clock, integrates vdet - vrep for 30 clocks, and the comparator is strobed in the last clock. A bit is kept while the integrator output still rises, that is while the offset is positive. A half-step element raises vdet - vrep during the search and is switched off afterwards, so the kept code leaves less than half a step. CALDONE rises on the 208th clock edge after EN, and the integrator is parked at the V-to-I threshold until TXEN rises.

| signal | when the output power rises |
|---|---|
| vdet | falls |
| vdet - vrep | falls |
| vctrl | falls |
| control current, driver gate bias | fall |

## Building and running

The project needs the tools of its machine: ngspice 45 with the XSPICE code models and Icarus co-simulation (`ivlng`), xschem, Icarus Verilog, Yosys, Tcl with tcltest, make, and the sky130A PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off tool installed on the machine, which judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make check` | the test command: builds the netlists and the logic, runs the Tcl measurement tests, runs `signoff run` on `signoff/andpowerloop.toml` and prints `signoff/pending` |
| `make typical` | the whole circuit on transistors at the typical corner, enable through calibration, then +10, 0, -10 and -15 dBm |
| `make startcal` | power-up with RF off at the typical corner, with 20 mismatch samples; prints the trim code found, the residual and the offset before trim |
| `make corners` | every corner bench at tt, ss_cold, ss_hot and ff_cold, one log each in `build/runs/` |
| `make mismatch` | the 20-sample mismatch sets of startcal and the comparator |
| `make layout`, `make model`, `make datasheet` | not built yet; they say so and fail |

`.ci/run` installs what the distribution serves (Tcl, make), checks for the machine's EDA tools, runs `make check` and prints its own wall time.

## Layout of the sources

| folder | contents |
|---|---|
| `xschem/` | one schematic and symbol a leaf cell, netlisted by make into `build/xschem/` |
| `spice/` | the hand-written top level, `andpowerloop` and its 1.8 V domain `andpowerloop_control` |
| `rtl/` | `cal_sar.sv`, the calibration search, burst control and trim override |
| `benches/` | the ngspice decks that the sign-off runs, and their shared bench sources |
| `scripts/` | the Tcl measurements that the decks' post steps run |
| `tests/` | tcltest cases for the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
