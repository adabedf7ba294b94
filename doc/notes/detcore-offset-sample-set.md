# detcore: the offset sample set after the finger redraw

offset_before_sigma is the standard deviation of the loop offset before trim over 20 fixed-seed mismatch samples at tt (startcal bench, detcore extracted). It read 1.44 mV on the first drawing. With the detector and replica fingers redrawn at 12.5 um (design note on the gate resistance of the detector fingers) it read 2.30 mV in the clean-clone run of a4e7bcb, over the 2.2 mV limit.

The sample offsets of the two drawings are uncorrelated (sample 4 reads +0.64 mV on the first drawing and -5.70 mV on the redrawn one). The kit draws one value a parameter for each device instance, in netlist order, and the redrawn core has 18 more finger instances, so every later draw lands on another device and the fixed seeds give a new set of 20 samples. By the kit's mismatch law (vth0 and the other parameters scale as one over the square root of each instance's W L) eight 12.5 um fingers match as well as four 25 um ones.

Forty samples, the first twenty being the set of the row, read 1.75 mV on the first drawing and 1.89 mV on the redrawn one (`signoff sim signoff/andpowerloop.toml startcal --corner tt --samples 40`, outside CI). Their spread is the same within the accuracy of 40 samples, and both lie under the 2.2 mV budget, but a set of 20 samples scatters by about 30% about the true value, so this design misses the row on some sets and meets it on others. The row stands in the pending list until the offset itself is reduced (larger pair area, or less gain from the pair to vdet - vrep ahead of the error amplifier), so that every set of 20 holds it.
