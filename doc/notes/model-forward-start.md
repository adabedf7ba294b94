# Model: forward law and the start from zero current

The first forward-law deck of the model bench raised the control voltage in 50 ns steps from zero current. At 3.3 and 3.4 uA the output stayed at -32.8 dBm with the driver gates at 5 mV, and at 5.1 uA it took 30 ns to leave that level, so the law showed a jump from -33 to -9 dBm that the loop never meets in regulation. A scratch run of the same forward path (distributor, both biasgens and drivers, combiner, tt, schematic) held each level for 300 ns, first upwards from zero current and then downwards. At 2.3 uA the output left -32.8 dBm only 80 ns after the step, and then reached the level of the way down (-15.45 dBm at 2.40 uA both ways). The law is single-valued. The forward path starts late from zero current, because the replica drain (ictl) must first charge from ground with a few microamperes.

The deck now steps the control voltage down from full scale, so that every level is reached from above, as in regulation. The model has no start-up delay. In the agreement run at tt (model bench), the transistor output stayed near -32 dBm until 185 ns, 125 ns into the set-level ramp that starts at 60 ns, and was 0.58 dB above the model for the next 40 ns while it caught up. The model's output rose from 100 ns. That part of the run is not compared, and in a GSM burst the delay is short against the 8 us ramp.
