# Loop: gain spread over the set level with a linear forward path

The RF-driven biasgen replica makes the output amplitude follow the control current almost linearly (slope 21 mV/uA a path at -10 dBm and 14 mV/uA at +10 dBm at tt, block simulation), while the square-law detector's slope grows with the amplitude itself. The loop gain therefore rises about eight times from -10 to +10 dBm on top of the corner spread, which puts the fastest crossover near the envelope and detector-filter poles.

The integrating resistors on both sides of the balanced integrator are now switched in three ranges of the set level, 1, 2.15 and 4.64 times the lowest, by a small detector of VSETP - VSETN (setrange) whose thresholds sit at w = 0.215 V and 0.464 V at tt. The ranges switch at virtual-ground nodes, so vctrl does not jump when the set level crosses a threshold. The lowest range serves calibration and -15 to -3 dBm, the middle one 0 dBm and the top one +3 to +10 dBm. Over the four corners the thresholds move from 0.21 to 0.28 V and from 0.38 to 0.50 V, so 0 dBm always sits in the middle range and the 3 dB steps at both ends never cross a threshold.

The first trial kept the 50 kohm integrating resistor of the first cut as the lowest range, which put the crossover at -10 dBm near 0.45 MHz at tt by hand. The second used 17 kohm with the bypass switches. Its small-step runs (smallstep bench, extracted detcore) read 1.19 and 1.45 MHz at -10 and +10 dBm at tt, 0.76 and 0.80 MHz at ss_hot and 2.30 and 2.76 MHz at ff_cold, with 68 to 74 degrees of equivalent phase margin. The slowest case was too close to the 0.7 MHz that a 3 dB step needs for 0.5 us, so the lowest range is now 14 kohm, which gives 0.87 MHz at -10 dBm and 1.02 MHz at +10 dBm at ss_hot with 70 degrees, and 2.75 and 3.33 MHz at ff_cold with 73 and 70 degrees.
