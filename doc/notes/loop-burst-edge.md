# Loop: output bump at the TXEN falling edge

With the set level back at zero 0.1 us before TXEN fell, the output rose by 6.6 dB within 20 ns of the edge and then decayed (loop bench at tt on the first-cut forward path, burst_edge_rise_db = 6.57). vctrl shows the cause: when park closes, the amplifier turns from integrator into a follower of the park level, and its output overshoots the park level by 150 mV for about 30 ns before it settles. fwd_en falls on the same edge, but the distributor's current only stops after its level shifter and mirror have turned over, so the overshoot reached the driver gates as a current pulse.

The reworked forward path clamps every driver gate to VSS from the level-shifted inverse of fwd_en, and the clamp holds the gates through the park transient. The same loop bench on the new path reads 0 dB (no rise over the last period before the edge) at tt. The own row burst_edge_rise holds the figure at every corner.

On the extracted detcore the loop bench reads 0.44 dB at tt, 0.12 dB at ss_hot and 1.16 dB at ff_cold, so the clamps alone do not hold the row at the fast corner (attempt 1). The next attempt is to delay the park edge behind fwd_en, so that the amplifier's transient arrives when the forward path is already off.

The clean-clone run of d7968ab read 1.21 dB at ff_cold with 0.43, 0.38 and 0.09 dB at the other corners. The waveform at ff_cold showed the cause that remained: the clamps close within one carrier period, so they cut the drive mid-cycle and kick the combiner's tank, and a clamp that is half on during the turn-off rectifies the carrier and pumps the gates up. Attempt 2 put a gate-to-gate shunt (M10, 56/0.5) across each driver's gates, which conducts alike in both directions and so cannot pump the gates, and slowed its gate and the clamp gates through 130 um resistors, so the shunt closes over about 10 ns and the drive fades over several periods before the clamps to VSS close. Two small devices pull both gates down at once when fwd_en rises, so the forward path still turns on within 51 ns. The loop bench on the final revision (extracted detcore, one `signoff sim` run a corner) reads 0.00 dB at tt, 0.02 dB at ss_cold, 0.00 dB at ss_hot and 0.00 dB at ff_cold, and the output with TXEN low fell by about 9 dB to between -56.8 and -58.7 dBm.

