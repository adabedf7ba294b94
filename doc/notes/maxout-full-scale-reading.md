# Full-scale bench read below full scale

The maxout bench raised TXEN and then ramped the set level to +13.5 dBm, and read the output over the last 0.2 us of a 1.0 us run. Two faults made it read low, worst at 4.2 V:

- At 4.2 V full scale is +14.4 to +14.9 dBm, above the +13.5 dBm set level, so the loop took the output back and held it near the set level: +13.78 dBm at tt and 4.2 V against +14.74 dBm at full scale.
- Raised from zero, the integrator still crept towards its rail after 1 us (1.30 to 1.38 V over the last 0.5 us at tt, with the rail at 1.8 V), and the output crept with it, 0.06 dB over the last 0.2 us.

Both read the output low and the peak drain voltage low: at tt and 4.2 V by 1.0 dB and 0.27 V, at tt and 3.6 V by 0.1 dB. The stress row driver_vds_peak was met on 4.20 V at ff_cold and 4.2 V, where full scale gives 4.48 V, still within the 4.7 V budget of the design review and the 5.0 V limit.

Fix: the set level is +16 dBm, above full scale at every corner and at 4.2 V, and TXEN is high from the start, so that the integrator sits at its rail in the operating point, as it does late in a long burst. The output is flat within 0.001 dB from 0.1 us after RF starts, and the integrator stays at the rail through 0.8 us at tt, ss_hot and ff_cold with 4.2 V. The bench now ends at 0.5 us, half its earlier length. VSETN sits at -0.39 V in this bench; any set level above reach lies outside the port's 0 to 1.0 V range.

Figures from runs of the maxout bench under `signoff sim` on the extracted detcore, and from standalone runs of the same deck with the sign-off's start-up file for the 0.8 us check.
