# Driver full scale under +10 dBm at ss_hot

The first cut reached +12.4 dBm at tt but only +9.68 dBm at ss_hot with 3.0 V in the sign-off run, where the block decks had shown +10.5 dBm. Those decks had no passive corner, and at ss the high capacitor corner detunes the drain tank (a larger drain capacitance had cost 1.6 dB in an earlier trial) on top of the lower mobility at 85 C. A block-level trial with the cascode gates at 0.88 VBAT, so that the input devices stay out of triode at the current peaks at 3.0 V, reached +10.57 dBm at ss_hot with 4.10 V peak drain-source voltage at ff_cold and 4.2 V. It belongs to the reworked forward path of the forward gain note and is not in the product yet.
