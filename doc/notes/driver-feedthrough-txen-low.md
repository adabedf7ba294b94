# Output with TXEN low

With TXEN low the distributor forces zero control current and the biasgens pull the driver gates to 0 V, yet the output stays at -29.9 dBm at tt and ss_hot and -33.4 dBm at ss_cold, over the -36 dBm floor of the power-versus-time mask. The 0.63 V peaks of the RF gate drive still turn the input devices on for part of each cycle. A block-level trial with nfet_g5v0d10v5 clamps from each driver gate to VSS, driven by the level-shifted inverse of fwd_en, brought the output to -67 dBm or less at every corner with the forward path back at level 15 ns after fwd_en rises. It belongs to the reworked forward path of the forward gain note and is not in the product yet.
