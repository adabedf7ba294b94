# Driver cascode stress at ff_cold

With the cascode gates at 0.6 vbat, the cascode drain-source voltage reached 5.0 to 5.2 V at ff, -40 C and 4.2 V with the control at full scale. The class AB output is set mainly by the RF drive and the device slope, not by the bias current, so full-scale output spread about 6 dB between ss_hot at 3.0 V and ff_cold at 4.2 V and the full-scale clamp alone could not hold the swing. Raising the cascode gates moves the cascode source up and splits the stress with the input device. A ratio of 0.7 cost 0.8 dB of output at ss_hot and 3.0 V. With the RF-driven replica the full-scale current, not the drive, sets the swing, and the gates now sit at 0.92 vbat, where the largest drain-source voltage of any driver device is 4.19 V at ff_cold and 4.2 V (maxout, schematic).
