# detcore: rf gate dc level drifts in transient

With the detector gates biased through about 25 kohm, the -10 dBm output read 10 mV at 1/32-period steps against about 4.7 mV expected from the dc replica, and the figure fell as the step shrank. The capacitively coupled rf gate has no dc path other than its bias resistor, so the per-cycle charge error of the transistor model under trapezoidal integration shifted its average by 1 to 3 mV, which the pair amplifies about 1.5 times. The detector gate network now uses quarter-value units, a 1.2 kohm isolation resistor and a MIM on the bias node, which brings the gate's dc resistance near 3 kohm and the error below 0.1 mV at 1/128-period steps. The detector bench runs at 1/128 of the period, because at 1/32 the -10 dBm figure still reads about 7% high.
