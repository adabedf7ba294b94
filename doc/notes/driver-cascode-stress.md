# Driver cascode stress at ff_cold

With the cascode gates at 0.6 vbat, the cascode drain-source voltage reached 5.0 to 5.2 V at ff, -40 C and 4.2 V with the control at full scale. The class AB output is set mainly by the RF drive and the device slope, not by the bias current, so full-scale output spread about 6 dB between ss_hot at 3.0 V and ff_cold at 4.2 V and the full-scale clamp alone could not hold the swing. The cascode gates now sit at 0.85 vbat, which moves the cascode source up to about 2.7 V at 4.2 V and splits the stress with the input device. A lower ratio (0.7) cost 0.8 dB of output at ss_hot and 3.0 V.
