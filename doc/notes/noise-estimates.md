# Noise estimates from .noise

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise of the calibration decision and the amplitude noise of the control path are estimated from .noise at fixed operating points. Both figures below are estimates of that kind. `make noise` runs the calnoise and amnoise benches through `benches/noise.toml` at tt and ss_hot, or at the corners in NOISE_CORNERS, and writes build/runs/noise.md. The figures here are from `make noise NOISE_CORNERS="tt ss_cold ss_hot ff_cold"` on cdd6f24, with detcore extracted and every other block its schematic. The default run on 22db5d5 gave the same figures at tt and ss_hot.

## Calibration decision

The calnoise bench holds the front end at the bias point of a decision: RF off, the set level at zero, the trim at its reset code 100000 with the half step on, the integrator released and the strobe low. A source in series with vdet is the noise input, so the input-referred spectrum is the noise of vdet - vrep with the detector core, the trim DAC, the error amplifier and its integrating resistors together. The integrator has no DC level of its own, so a servo made of a controlled source behind a 1e9 H inductor and a resistor with noisy=0 holds vctrl at the reset level. It adds no noise and opens below 0.1 Hz.

One decision integrates vdet - vrep for 30 clocks (T = 30 us at 1 MHz) from a reset, so its error referred to vdet - vrep is the mean of the noise over T. Its variance is the input-referred power density weighted with |sin(pi f T)/(pi f T)|^2 and integrated from 1/(208 us) = 4.8 kHz, the whole calibration, up to 10 GHz. Noise slower than the calibration is a constant offset to the search and is trimmed with it. What it adds afterwards is drift over the time that the part stays enabled, so the same integral from 1 Hz is given as well. The integrator gain is the drift of vctrl per volt of vdet - vrep, read from the .noise transfer at 1 kHz, where the transfer falls as 1/f.

The comparator's input pair was copied into the bench at the start of a decision (8/1 pair, 1/0.5 tail on, drains still at VDD, gates at vref), and its input-referred density was integrated from 4.8 kHz to 10 GHz. The 10 GHz stands for a 50 ps integration window, shorter than this latch can have, so the figure is a bound. Divided by the integrator gain over 30 us it is below 1.2 uV even so. The reset's kT/C on the 1.57 pF integrating capacitor is 51 uV at vctrl, or 0.05 uV at the input, and is left out.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| integrator gain over 30 us | 1148 | 942 | 878 | 1550 |
| vdet - vrep noise at 1 kHz (nV/rtHz) | 364 | 346 | 384 | 346 |
| vdet - vrep noise at 1 MHz (nV/rtHz) | 52.3 | 49.9 | 65.0 | 41.0 |
| front end, from 4.8 kHz (uV rms) | 14.8 | 14.1 | 15.9 | 13.9 |
| front end, from 1 Hz (uV rms) | 31.7 | 30.1 | 33.5 | 30.1 |
| comparator bound over the integrator gain (uV rms) | 0.74 | 0.74 | 1.14 | 0.44 |
| 3 sigma of one decision (mV) | 0.045 | 0.042 | 0.048 | 0.042 |
| 3 sigma from 1 Hz (mV) | 0.095 | 0.090 | 0.101 | 0.090 |

Flicker noise dominates below about 100 kHz. The detector core gives 68 to 71% of the decision variance and the error amplifier the rest. At the zero set level the integrator gain from the .noise transfer is 38.3 V/us per volt at tt, against the 43.0 V/us per volt that the model bench reads from a transient (GAIN_LOW).

The worst residual of the most recent 20-sample mismatch set at tt is 0.188 mV (make mismatch, not rerun with these benches). The datasheet's 0.207 mV is from the run of 7050cf6. With 3 sigma of the decision noise added it becomes 0.233 mV at tt (0.283 mV with the noise from 1 Hz), against the 0.5 mV limit. With the same tt residual, because the mismatch set runs at tt only, the worst corner is ss_hot at 0.236 mV.

## Output amplitude noise at 20 MHz offset

The amnoise bench holds the whole core at the +10 dBm operating point with RF at rest: detcore and the error amplifier with the set level at 1 V, the distributor with fwd_en high, both biasgens, both drivers, the combiner and the 50 ohm load. A servo of the same kind on vdet holds the control current of each path at the value where the model bench's forward law reaches 1 V of output amplitude (+10 dBm) at the same corner. `make noise` takes that law from the model bench at each corner (build/noise/law_CORNER.log). The bench reads the noise of the mean bias of the four driver gates, and an .ac with equal test currents into both biasgen inputs gives the transimpedance from the control current to that bias at 1 kHz.

The gate noise of the control path (error amplifier, detcore, set-level source, comparator, distributor and biasgens) at 20 MHz, divided by that transimpedance, is an equivalent control current noise i_n in both paths. The output amplitude then moves by g i_n, with g the slope of the forward law at 1 V, and the single-sideband AM noise is 20 log10(g i_n / A) - 3 dB for the amplitude A = 1 V.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| control current a path (uA) | 54.9 | 61.6 | 65.7 | 46.1 |
| forward law slope g (V/mA) | 14.19 | 13.38 | 10.42 | 15.20 |
| transimpedance to the mean gate bias (kohm) | 2.24 | 1.79 | 2.45 | 1.94 |
| equivalent control current noise (pA/rtHz) | 9.80 | 9.86 | 9.34 | 10.21 |
| AM noise at 20 MHz offset (dBc/Hz) | -140.1 | -140.6 | -143.2 | -139.2 |
| share of the distributor | 51% | 46% | 50% | 52% |
| share of the two biasgens | 41% | 51% | 45% | 39% |
| share of the error amplifier and detcore | 7% | 3% | 5% | 8% |

The model bench at ff_cold misses its modelled burst mask (-3.78 dB, a row locked at tt only), so the law step of `make noise` fails there. The ff_cold figures use the forward law from the log of that same model run.

The remaining gate noise at 20 MHz, from the RF source resistors, the drivers and the load, would give -182 dBc/Hz at tt by the same conversion and is not part of the control path.

The estimate has four known limits. The biasgens sit at an RF-off operating point, which refers the replica devices' own noise correctly (it enters as control current) but refers the noise of the gate resistors and followers through the RF-off transimpedance rather than the RF-driven one. The loop is open in the bench, but at 20 MHz its gain is about 0.1 at tt (1.84 MHz crossover at +10 dBm from make loopgain on 7050cf6), so closing it moves the figure by under 1 dB. The envelope pole of the tuned load is not applied, which makes the figure slightly pessimistic. Five fully-on g5v0d10v5 switches (the distributor's XM32 and each driver's XM9 and XM11) read nan, because the kit gives such a switch negative thermal noise. They are left out of the sums. They sit on the gates of the off clamps, and the other devices account for the total within 0.01%.

The distributed active transformer quad-band GSM PA (A Fully-Integrated Quad-Band GSM/GPRS CMOS Power Amplifier, section VIII) reports transmit noise in the receive band at 20 MHz offset of -102 dBm at 0 dBm output and -84 dBm at +35 dBm, that is -102 to -119 dBc in its measurement bandwidth, which its text does not state. Read in the 100 kHz bandwidth in which GSM states this noise, these are -152 to -169 dBc/Hz. The control path alone gives -139 to -143 dBc/Hz at +10 dBm here, 12 dB or more above the whole PA of that paper. The distributor's output mirror and the biasgens carry over 90% of it. Degenerating those mirrors would lower it, whereas a low-pass in the control path is limited by the loop's non-dominant pole budget at the 3.3 MHz crossover of ff_cold. Neither has been tried.

## Poly resistors

The kit's res_high_po model sets isnoisy=0 on its body and head resistors, which ngspice does not know and ignores with a warning, so the resistors keep their thermal noise. In the calnoise bench one res_high_po (W 1.41, L 50, 11.79 kohm at tt) fed by an AC current reads 1.0000 of 4kTR from 1 kHz to 1 MHz at every corner (-40 to 85 C), as an ideal 20 kohm resistor does. It has no flicker term.
