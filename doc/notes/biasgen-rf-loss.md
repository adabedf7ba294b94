# RF loss in the driver gate resistors

The first redraw gave the driver gates 300 ohm to the follower, so that their RC matched the replica gates' and both saw the same RF swing. The RF inputs are driven from 200 ohm a side (0 dBm through the 1:2.83 balun), and four 300 ohm shunts across the gate capacitance loaded them so much that the gate swing fell 3.8 dB at tt and 4.2 dB at ff_cold against the same drive with no bias network (block simulation). The maxout bench still passed, but the forward path wasted most of its drive.

The driver gate resistors are now 4 kohm, which costs 0.38 dB at tt and 0.48 dB at ff_cold, the low-resistance corner. The replica gates keep their own 34 kohm for the replica loop's pole, and at that RC the replica lost about 5% of its swing against the drivers at the low end, where the replica current is most sensitive to it. The replica coupling units are therefore 6% larger than the driver's units (2.96 um against 2.87 um a side). The gate bias pole of the drivers is now set by the 4 kohm and falls to 20 MHz at ss_hot and the -15 dBm current (biasgen bench, schematic).
