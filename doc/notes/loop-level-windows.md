# Loop: level errors read from unsettled windows

The loop bench held +10, 0, -10 and -15 dBm for 0.70, 0.68, 0.78 and 0.88 us and read each level error over the last 0.3 us of its hold. The loop slows with the set level, because the square-law detector's slope follows the output power. At ss_hot its time constant near the final level is about 0.15 us at +10 dBm (close to full scale there), 0.11 us at 0 dBm, 0.2 us at -10 dBm and 0.45 us at -15 dBm, read from the per-period level of the clean-clone run of ce4d71c. The windows therefore opened on a tail. From first to last 0.1 us of each window that record drifts by 0.15, 0.25, 0.31 and 0.35 dB at ss_hot, and 0.28 dB at -15 dBm at ss_cold. The errors of +0.41 dB at -10 dBm and +1.21 dB at -15 dBm at ss_hot had the sign of the tail.

The own row level_window_drift now holds that drift to 0.05 dB, worst over the four levels, at every corner. Attempt 1 lengthened the holds to 0.95, 0.90, 1.21 and 1.83 us, from the time constants above with the window still 0.3 us long. The step ceiling of the loop bench was raised from 20 ns to 100 ns, as in startcal, so the 211 us of calibration before RF take about 7,800 time points instead of 15,100 (ss_hot). During RF the truncation error keeps the step near 12 to 18 points an RF period, far below either ceiling.

Single `signoff sim` runs of the loop bench with these holds (detcore extracted), against the clean-clone run of ce4d71c:

| corner | drift (dB) | +10 dBm (dB) | 0 dBm (dB) | -10 dBm (dB) | -15 dBm (dB) | time points |
|---|---|---|---|---|---|---|
| tt | 0.015 | +0.25 (+0.26) | +0.18 (+0.18) | +0.30 (+0.31) | +0.61 (+0.77) | 82,100 (66,800) |
| ss_cold | 0.023 | -0.09 (-0.09) | -0.07 (-0.06) | -0.19 (-0.15) | -0.55 (-0.06) | 96,600 (78,000) |
| ss_hot | 0.044 | -0.03 (-0.13) | -0.03 (+0.11) | +0.13 (+0.41) | +0.53 (+1.21) | 84,000 (69,200) |
| ff_cold | 0.016 | +0.49 (+0.50) | +0.47 (+0.46) | +0.57 (+0.56) | +0.80 (+0.80) | 88,400 (70,900) |

The level errors in brackets are those of ce4d71c. The row is met at every corner after this attempt, closest at ss_hot at -15 dBm. Every other figure of the bench stays within its limit. Each run has about 22% more time points, and they took 23 to 29 minutes of wall time with seven to nine simulations on the machine. The maxout bench ends 0.1 us sooner and the step bench starts its burst 0.18 us sooner to pay for part of it (design note on CI over its CPU budget).

The clean-clone run of a4e7bcb, with the detector fingers redrawn (about 1% less sensitivity), read 0.038, 0.028, 0.0498 and 0.014 dB at tt, ss_cold, ss_hot and ff_cold, all at -15 dBm. At ss_hot the -15 dBm level was still falling with a time constant of about 0.55 us, 0.17 dB from its final value at the start of the window, so the row held by 0.0002 dB. At tt the output had settled to within a few hundredths, but the per-period level at -15 dBm scatters by about ±0.03 dB between 50 ns windows under the simulator's own step control, and that scatter made most of its figure. Attempt 2 lengthens the -15 dBm hold to 2.28 us, which by the same time constant brings the tail at ss_hot to about 0.02 dB. It adds about 400 RF periods, some 5,000 time points, to each loop run.

The clean-clone run of 7050cf6, which carries attempt 2, reads 0.021, 0.012, 0.036 and 0.014 dB at tt, ss_cold, ss_hot and ff_cold. At ss_hot the worst windows are now those of 0 and -10 dBm (0.036 dB each), and -15 dBm reads 0.018 dB. The level errors at -15 dBm read +0.63, -0.55, +0.51 and +0.85 dB.
