# Loop: output bump at the TXEN falling edge

With the set level back at zero 0.1 us before TXEN fell, the output rose by 6.6 dB within 20 ns of the edge and then decayed (loop bench at tt on the first-cut forward path, burst_edge_rise_db = 6.57). vctrl shows the cause: when park closes, the amplifier turns from integrator into a follower of the park level, and its output overshoots the park level by 150 mV for about 30 ns before it settles. fwd_en falls on the same edge, but the distributor's current only stops after its level shifter and mirror have turned over, so the overshoot reached the driver gates as a current pulse.

The reworked forward path clamps every driver gate to VSS from the level-shifted inverse of fwd_en, and the clamp holds the gates through the park transient. The same loop bench on the new path reads 0 dB (no rise over the last period before the edge) at tt. The own row burst_edge_rise holds the figure at every corner.

On the extracted detcore the loop bench reads 0.44 dB at tt, 0.12 dB at ss_hot and 1.16 dB at ff_cold, so the clamps alone do not hold the row at the fast corner (attempt 1). The next attempt is to delay the park edge behind fwd_en, so that the amplifier's transient arrives when the forward path is already off.
