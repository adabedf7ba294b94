# detcore: the offset sample set after the finger redraw

offset_before_sigma is the standard deviation of the loop offset before trim over 20 fixed-seed mismatch samples at tt (startcal bench, detcore extracted). It read 1.44 mV on the first drawing. With the detector and replica fingers redrawn at 12.5 um (design note on the gate resistance of the detector fingers) it read 2.30 mV in the clean-clone run of a4e7bcb, over the 2.2 mV limit.

The sample offsets of the two drawings are uncorrelated (sample 4 reads +0.64 mV on the first drawing and -5.70 mV on the redrawn one). The kit draws one value a parameter for each device instance, in netlist order, and the redrawn core has 18 more finger instances, so every later draw lands on another device and the fixed seeds give a new set of 20 samples. By the kit's mismatch law (vth0 and the other parameters scale as one over the square root of each instance's W L) eight 12.5 um fingers match as well as four 25 um ones.

Forty samples, the first twenty being the set of the row, read 1.75 mV on the first drawing and 1.89 mV on the redrawn one (`signoff sim signoff/andpowerloop.toml startcal --corner tt --samples 40`, outside CI). Their spread is the same within the accuracy of 40 samples, and both lie under the 2.2 mV budget, but a set of 20 samples scatters by about 30% about the true value, so this design misses the row on some sets and meets it on others. The row stands in the pending list until the offset itself is reduced (larger pair area, or less gain from the pair to vdet - vrep ahead of the error amplifier), so that every set of 20 holds it.

## Attempt 1: a larger error amplifier input pair

A DC study split the loop offset at tt into its parts (detector core and trim DAC at mid code from an operating point, error amplifier as a follower at 1.45 V, 120 seeds each, schematics, outside CI). The core gave 1.39 mV and the error amplifier 1.22 mV. Doubling the area of single parts showed where the amplifier's share lies: the 16/2 n input pair carries most of it (0.90 mV with a 32/2 pair), the folding sources and the mirror little (1.27 and 1.16 mV with twice their area). In the core, twice the load resistor area gave 1.26 mV, so the loads carry about 0.8 mV and the pairs about 1.1 mV. Larger pairs or loads in the core mean a redrawn layout and a new divider, so the amplifier was taken first.

With a 32/2 pair the amplifier's phase margin fell to 43 degrees at ss_cold with a 1.5 V input (erramp bench), because the pair's transconductance rose by about 1.4 times while the second pole stayed. A 32/4 or 48/3 pair was worse, and 24/3 left 62 degrees at ff_cold. The Miller capacitor went from 12 to 16 um on a side (0.53 pF) and the zero resistor from 3.7 to 2.8 kohm. The erramp bench then reads 84.4 to 96.5 degrees at the locked corners and 78.8 degrees or more at every crossed corner (`signoff sim build/crossed/crossed.toml erramp` on 208637b), with 68 to 82 MHz of gain-bandwidth against 104 to 150 MHz before, still 20 times the highest loop crossover. The planted half-size Miller capacitor still fails the row (47.96 degrees at ff_cold).

The startcal bench (`signoff sim signoff/andpowerloop.toml startcal --corner tt`, detcore extracted, 208637b) now reads 2.04 mV over the fixed 20 samples (2.30 mV before) and 1.68 mV over 40 samples (1.89 mV before). The worst residual after calibration is 0.188 mV. The row is met, with 7% margin on this sample set. The next step, if a later change re-deals the draws again, is the core's load resistors, which need a redrawn resistor array.
