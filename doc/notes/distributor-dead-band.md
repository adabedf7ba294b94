# V-to-I threshold below vth

The subtraction at node x compares copies of the pair current and of the standing current whose devices sit at different drain voltages, and the systematic error moved the zero-current threshold to just below vth (0.24 uA at vctrl = vth). A 5 uA dead-band source into x now holds the output at zero at vctrl = vth, with the threshold about 15 mV above it at tt.
