# Driver gates during a fast battery ramp

The startup bench ramps the battery over 4 us before VDD, and row startup_driver_gate holds the driver gates under 300 mV through it. A variant of the bench (`make conditions`, bench startup_ramp, commit 5a316f8, detcore extracted) ramps the battery from 0 to VBAT in 100 ns to 10 us, either 1 us before the 3 us VDD ramp or 1 us after the bias generator's ramp has ended. With the bench's own 4 us ramp the variant reads 178 mV at ff_cold against 179 mV from the startup bench. The runs take at most a hundredth of the ramp a time step (20 ns at most), and halving it moved the 100 ns figure at ff_cold by 0.4%.

Highest driver gate voltage over the record (mV), with the battery first:

| corner | 100 ns | 200 ns | 500 ns | 1 us | 2 us | 10 us |
|---|---|---|---|---|---|---|
| tt | **488** | **419** | **314** | 262 | 212 | 133 |
| ss_cold | **387** | **374** | 282 | 239 | 189 | 126 |
| ss_hot | **412** | **402** | **303** | 250 | 200 | 121 |
| ff_cold | **516** | **414** | **319** | 266 | 220 | 141 |

With VDD first the highest reading is 219 mV (ff_cold, 100 ns), and every ramp holds at every corner. At the end of every record the gates are under 1 uV.

A scratch run of the same deck with the distributor and bias generator nodes saved (100 ns, ff_cold) shows two causes. The distributor's latch first comes up wrong: `on` follows the battery through the gate capacitance of M30 and M31, so `off` stays at 0 V and the gate clamps are released, until the two 0.42/20 pull-up pfets (M33, M34) turn it over at about 3.5 V, against 1.3 to 1.5 V on a slow ramp. Until then the edge couples into the control node `ictl` of each bias generator (0.84 V at 3.5 V of battery) and the follower lifts `gs` and the driver gates. After `off` has risen, the gates still climb with the battery, to 513 mV at 4.0 V, because each driver's clamp gate follows `off` through about 250 kohm of poly (R3 and R4). The clamps then take hold only after the edge has ended, and the gates fall within about 10 ns.

No mend is made, because every ramp of 1 us or slower holds in both orders, and so does every ramp with VDD first. The datasheet states the condition: with VBAT applied before VDD, VBAT must take at least 1 us to rise from 0 V to its final value (500 ns fails at three corners). If faster battery edges must be allowed, the proposed mend is to make the clamp gate fast to turn on and slow to release, with a small nfet diode from `off` to `clamp_gate` across the poly resistors, and to give the latch a stronger default (two 0.42/10 pfets in place of the 0.42/20 pair), which would about double the 2 uA that the pull-up draws at ff_cold while the forward path is on (by hand).
