# Drive range: unsettled windows at ss_hot

The drive bench runs the core with the logic's levels held and the trim at its reset code, with the loop bench's set levels and holds (+10, 0 and -10 dBm for 0.95, 0.90 and 1.21 us, each read over its last 0.3 us) and the RF drive 3 dB below and above its nominal 0 dBm. At tt, ss_cold and ff_cold every window is settled to within 0.01 dB. At ss_hot the per-period level was still moving at the end of the holds, and the worst drift from the first to the last 0.1 us of a window read 0.076 dB with the drive 3 dB low and 0.059 dB with it 3 dB high, against the 0.05 dB that the loop bench's own row allows.

| drive | level | error (dB) | drift (dB) | change over the last 0.1 us (dB) |
|---|---|---|---|---|
| -3 dB | +10 dBm | -0.04 | +0.075 | +0.029 |
| -3 dB | 0 dBm | -0.00 | -0.076 | -0.024 |
| -3 dB | -10 dBm | -0.24 | -0.056 | -0.021 |
| +3 dB | +10 dBm | +0.03 | +0.014 | +0.004 |
| +3 dB | 0 dBm | -0.04 | -0.024 | -0.005 |
| +3 dB | -10 dBm | -0.24 | -0.059 | -0.023 |

The same bench at nominal drive reads 0.051 dB at ss_hot, from the -10 dBm window (0.028 dB at +10 dBm and 0.043 dB at 0 dBm), where the loop bench, with calibration and the simulator's own step control, read 0.036 dB over the same hold. The -10 dBm tail is therefore the bench's at any drive. With less drive the forward gain at ss_hot is lower, so +10 and 0 dBm settle more slowly as well: the +10 dBm level rises from 9.35 to 9.84 dBm over the last 0.5 us of its hold, with a tail that falls by a factor of about 0.6 every 0.1 us. Full scale is not the cause, because the maxout bench with the drive 3 dB low reads 11.19 dBm at ss_hot.

Extrapolating each tail with its last ratio moves the errors by under 0.05 dB (+0.04 dB at +10 dBm and -0.04 dB at -10 dBm with the drive 3 dB low), so the drive range in the datasheet stands on these figures. No fix has been made. Holds about 0.4 us longer would settle the ss_hot windows, at about 12% more time points for each run of the bench.
