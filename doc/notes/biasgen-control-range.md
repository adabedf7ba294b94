# Output jump at the control threshold

With the driver gates at the DC replica gate voltage, the output went from -30 dBm to +7 dBm over 20 mV of vctrl, because the replica reached 0.6 V of gate bias within the first microampere and the gate drive then conducted hard. A fixed 0.33 V shift between the replica gate and the driver gates smoothed the law but made the forward gain at low levels go as an exponential of that shift over n kT/q, which changed some 50 times between -40 C and 85 C (design note on the forward gain spread).

The shift is gone. The replica pair now takes the same RF drive as the drivers through one coupling unit each, so the control current sets the average current of an RF-driven device whatever its conduction angle. The output amplitude rises about linearly from about 3 uA (-15 dBm) to full scale, and at equal control current it stays within 1.65:1 over tt, ss_cold, ss_hot and ff_cold from -15 to +10 dBm (block simulation of the schematics, both paths, combiner and 50 ohm load).
