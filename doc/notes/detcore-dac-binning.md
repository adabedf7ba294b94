# detcore: trim DAC bit weights off by the model bins

The first trim DAC drew bit i as one nfet of W = 2^i um with 2^i fingers of 1 um at L = 8 um, and the bench measured bit weights of 1, 2, 3, 9.9, 19.7 and 39.4 units with a 2.3-step jump at the MSB. The kit's nfet_01v8 model gives a different current per 1 um finger at W = 4 and W = 8 than at W = 1, so equal finger widths do not make equal units. Every bit source and the reference diode are now the W = 1, L = 8 unit with mult = 2^i, and the largest DNL is under 0.1 step.
