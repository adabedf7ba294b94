# detcore: trim step under 0.3 mV at ff_cold

The first trimdac bench run through the sign-off gave 0.354 mV a step at tt but 0.298 mV at ff_cold, under the 0.3 mV limit, with 0.410 mV at ss_hot. The step is two unit currents times the load resistor, and at ff_cold the low poly corner takes about 16% off the load while the unit current, a fixed share of IBIAS, stays. The reference diode of the unit mirror went from 15 to 14 units, which raises every step by 7% and centres the spread in the row: 0.319 mV at ff_cold, 0.379 mV at tt and 0.440 mV at ss_hot.

The earlier figures of 0.40 mV at tt came from standalone runs without ngspice's HSPICE-compatible mode (ngbehavior=hsa), which the kit's models expect and the sign-off uses. Block figures are now taken from sign-off runs only.
