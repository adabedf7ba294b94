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

@RESULTS@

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
