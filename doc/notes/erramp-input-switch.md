# erramp park switches in the loop

The park switches S1 and S3 sit in series with the amplifier's input gates. Built from minimum-length regular 01v8 devices (4/0.15 and 8/0.15), both halves of the transmission gate were nearly off at an input of 1.0 V at ss -40 C, and the on-resistance with the input gate capacitance put a pole near the crossover: phase margin fell to 30 degrees there while 0.6 V and 1.5 V stayed above 75. The four park switches now use nfet_01v8_lvt 8/0.15 and pfet_01v8_lvt 16/0.35, which holds 78 degrees or more from 0.8 V to 1.2 V at ss -40 C.
