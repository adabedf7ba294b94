# Driver full scale under +10 dBm at ss_hot

The first cut reached +12.4 dBm at tt but only +9.68 dBm at ss_hot with 3.0 V in the sign-off run, where the block decks had shown +10.5 dBm. Those decks had no passive corner, and at ss the high capacitor corner detunes the drain tank on top of the lower mobility at 85 C. With the RF-driven replica the full-scale output is set by the replica ratio times the distributor's clamped full-scale current (about 90 uA at ss_hot).

Raising the cascode gates alone gained little (+0.15 dB from 0.88 to 0.95 VBAT at ss_hot in block simulation), because the drains already swing to within 1.5 V of ground. Wider input devices gained more at equal current (+0.8 dB from 200 to 350 um). The input devices are now 350/0.5 in 112 fingers, the replica ratio is 112 per device, and the cascode gates sit at 0.92 VBAT. The maxout bench reads +12.2 dBm at ss_hot and 3.0 V and 4.19 V of peak drain-source voltage at ff_cold and 4.2 V (schematic).
