# detcore: vdet too low at +10 dBm at ss -40 C

The first sizing gave 4.65 mV at -10 dBm at tt but left vdet at 0.857 V with +10 dBm at ss -40 C, the most sensitive corner, below the 0.9 V budget. The quiescent level could not rise because vdet must stay under 1.5 V for the error amplifier. The pair's current density was raised by 20% and the loads lowered to keep the quiescent drop, which lowers the +10 dBm to -10 dBm ratio and the spread. vdet at +10 dBm is now 0.93 V at ss -40 C, at a cost of 0.3 mV of sensitivity at tt.
