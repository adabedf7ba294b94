# Driver gate pole and the RF input common mode

The driver follower feeds each driver gate through its gate resistor, and each gate hangs on 2 pF of coupling capacitance to the RF input. The bench's RF source has a floating centre tap, so a common-mode change of the gate bias also moves the RF inputs and the coupling capacitors barely load it. With the centre tap grounded they load it fully: with a 60 uA follower of 40 um and 300 ohm gate resistors, the driver gate bias rose with a 10-90% time of 15 to 19 ns at tt (about 20 MHz), against 5 ns with the floating tap (block simulation). The driver follower now runs at 100 uA with 80 um, twice the replica follower at twice its current. With the 4 kohm gate resistors that the RF loss requires, the gate resistor sets the pole: 20 to 32 MHz at the -15 dBm current and 31 to 37 MHz at full scale over the four corners, with the bench's floating tap (biasgen bench, schematic). A grounded centre tap in the application would put it near 15 MHz by hand estimate.
