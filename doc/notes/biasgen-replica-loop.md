# Biasgen replica loop at full scale

The replica follower closes a loop through the replica gate resistors (34 kohm against about 25 fF of coupling unit and gate), a pole near 200 MHz. The replica's average transconductance with RF on rises about 12 times from -15 dBm at ss_hot to full scale at ff_cold. With a plain capacitor on ictl, sized so that the loop still closed above 21 MHz at the low end, block simulation showed 57% overshoot on ictl and a 100 ns ring at ff_cold and 100 uA (0.05 pF), and 25 to 35% on the replica gate at tt and ss_hot with 0.2 pF.

A single follower that fed both the replica and the driver gates could not be compensated at all, because the driver gates load it with several picofarads and put a second pole inside the loop. The driver gates therefore have their own follower (M6), at the same current density as the replica follower (M5), so that no fixed shift appears between the two.

The compensation is a 76 fF MIM capacitor in series with 5 kohm on ictl. The resistor gives a lead zero that only matters where the loop is fast. In the biasgen bench on the schematic the worst overshoot of the replica gate bias is 14.4% (ff_cold, full scale) and the slowest case closes at 26 MHz (ss_hot, 3 uA, the -15 dBm current there).
