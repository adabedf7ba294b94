# Loop: forward gain spread over corners at low levels

The first closed-loop runs held every level within 0.2 dB at tt and at ss_cold, but at ss_hot the loop had not settled at 0, -10 and -15 dBm (+2.8 dB at -10 dBm), and at ff_cold it limit-cycled at -10 and -15 dBm, the output hopping between -30 and -21 dBm. At low control current the drivers run class C on the 0.63 V gate drive, with their gates 0.33 V below the biasgen's DC replica, so the output goes as the control current times exp((0.63 - 0.33)/(n kT/q)). That factor changes some 50 times between -40 C and 85 C, far beyond the 8:1 loop-gain spread that the loop dynamics allow.

A forward path whose replica device takes the same RF drive as the drivers (one driver finger through one unit of the input coupling capacitor, with no fixed shift between the replica gate and the driver gates) was tried in block simulation. It held the output amplitude at equal control current within 1.65:1 over the four corners and brought the output with fwd_en low to under -67 dBm with gate clamps. Its output then rises about linearly with the control current, so the detector's square law is no longer compensated and the loop gain changes about 10 times from -10 to +10 dBm. The product now carries that forward path (biasgen and driver notes) together with set-level ranges of the integrator gain (note on the loop gain ranges).
