# erramp loop gain read from the error voltage

The first bench estimated the loop gain as v(inm)/(v(inp) - v(inm)) with the loop closed and the signal applied at vdet. Checked against a Middlebrook double injection at the inverting gate, it read a 110 MHz crossover where the true one was 62 MHz (input at 0.6 V, tt), because the pair that is off still couples inp to inm through its gate capacitance and tail node. A break at the output with a large L and C was also wrong, since it drops the load that C2 puts on vctrl. The cell is therefore split into erramp_ota and erramp_integrator, and the bench joins the same two sub-cells through a probe source on the summing node and reads the loop gain by double injection.
