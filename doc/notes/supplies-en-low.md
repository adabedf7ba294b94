# Supplies: EN low is not a power-down

EN reaches only the logic. With EN low the logic holds the integrator in reset, the half-step on and the forward path off, but no analog block has a power-down, so the detector, the error amplifier and the distributor stay biased. The supplies bench reads 0.54 mA from VBAT and 0.80 mA from VDD with EN low at tt, against 0.44 and 0.77 mA with TXEN low after calibration (core with the logic's levels held, detcore extracted, RF off). The reset state draws about 0.1 mA more from VBAT than the parked state, and the bench does not separate which block carries the difference.

Over the four corners EN low reads 0.49 to 0.58 mA from VBAT and 0.70 to 0.83 mA from VDD, so a handset that keeps EN low between frames pays 1.2 to 1.4 mA, plus the 10 uA of IBIAS. No fix has been made. A power-down would gate the bias of the front end and the distributor with EN, and the detector's constant-gm bias would then start up at every enable, so the startup bench's settling against the logic's 16-clock wait would have to hold for that path too. Until then the datasheet states the EN-low current as measured.
