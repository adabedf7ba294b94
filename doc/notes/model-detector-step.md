# Model: detector law and the simulator's step

The detector's output depends on the step ceiling of the transient, as in the design note on the RF gate's DC level. With detcore extracted, trim at the reset code and 0.1 V at rfout, a scratch run read 4.20 mV at 16 points an RF period and 4.50 mV at 32 points at tt. Taken at 32 points, the model's law would sense 7% more at -10 dBm than the closed-loop transistor run, which runs at 16 points, and would regulate about 0.3 dB lower there (by the square law, not run). The model bench therefore takes the detector law at the closed-loop run's ceiling of 16 points, so that both see the same detector. The forward law is taken at the same ceiling.
