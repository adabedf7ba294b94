# Forward path on at power-up with the battery first

The distributor brings fwd_en to VBAT through a latch of two weak pfets (M28, M29) set by two nfets, M26 from fwd_en and M27 from enb, its inverse on VDD. With VBAT up and VDD still at zero both nfets are off, so the latch held whichever state the ramp gave it, and it always came up wrong: the gates of M30 and M31 lift `on` with VBAT, M29 then pulls it to the rail, `off` stays at 0 and the gate clamps let go. The startup bench (battery 0 to 4 us, VDD 5 to 8 us, no operating point, uic) showed `on` at VBAT at every corner and crossing until enb rose at about 6.5 us. The driver gates drifted to 230 to 460 mV by the end of the battery ramp. At ss, -40 C and 4.2 V the reference current, which starts at 6 us, reached the drivers before enb (on a 5 V nfet at its highest threshold) could flip the latch, and the gates reached 910 mV for about 40 ns with 1.8 mA from the battery.

The latch now falls to off whenever fwd_en and enb are both low. Two series pfets of 0.42/20 with their gates at VSS (M33, M34) pull onb to VBAT, and a 0.42/1 nfet (M35) gated by onb pulls `on` to VSS as onb rises. The pull costs current only while fwd_en holds onb low. The same holds if VDD falls away while the path is on: in a scratch run at tt, `off` rose while VDD was falling, where before `on` stayed at VBAT. A single weak nfet pulling `on` down also set the latch off in a trial, but at 0.42/20 it draws 14 uA at ff, -40 C and 4.2 V. It would also be outdriven by M29 once the latch has gain, so it would not turn the path off when VDD goes. One 0.42/20 pfet would draw 4 uA at ff, -40 C and 4.2 V, and four would leave the latch undecided until VBAT reached 1.7 to 1.9 V, with gates at up to 200 mV by then. Two pfets decide it at 1.3 to 1.5 V.

Gate peak over the whole record (`startup.gate_peak_mv`, row startup_driver_gate, 300 mV), with detcore extracted. Before is the same revision without M33 to M35, and after is with them:

| corner | before (mV) | after (mV) |
|---|---|---|
| tt | 371 | 163 |
| ss_cold | 229 | 134 |
| ss_hot | 294 | 133 |
| ff_cold | 457 | 134 |
| ss_cold_4v2 | 909 | 126 |
| ss_hot_4v2 | 401 | 149 |
| ff_cold_3v0 | 265 | 118 |
| ff_hot_3v0 | 305 | 144 |
| ss_lowrc_cold | 239 | 116 |
| ss_lowrc_hot | 322 | 137 |
| ff_highrc_cold | 392 | 130 |
| ff_highrc_hot | 374 | 152 |

What remains comes before the latch has gain, at VBAT below about 1.5 V. No device conducts then, and the gates follow the floating follower gate. Bias ratio (1.000), bias settling (2.11 to 2.44 us) and first decisions (0 errors) are unchanged. The runs were `signoff sim signoff/andpowerloop.toml startup --corner tt,ss_cold,ss_hot,ff_cold` and the startup bench of `make crossed`.

A scratch deck of the distributor, both biasgens and both drivers at DC supplies, with vctrl 0.25 V over vth, measured the cost. With the path on, the battery current rose by 0.5 uA at ss_hot and 2.0 uA at ff_cold and ff_highrc_cold, and by nothing with the path off. The edges of `on` and `off` were 0.2 to 2.7 ns after fwd_en before the change. They are now up to 0.16 ns later on the rise of fwd_en and within 0.05 ns of before on its fall. The biasgen bench drives `off` from a source, so its figures at tt and ff_cold did not change (recovery 42.3 and 40.1 ns). In the scratch decks, VDD before the battery gave 109 mV at ss_cold_4v2, and a 200 us battery ramp gave 55 to 62 mV. A 100 ns battery ramp still left the path off, but the gates reached 289 mV at ss_cold_4v2 and 363 mV at ff_cold during the edge, through the coupling of `on` to VBAT, for about 20 ns. That is outside the bench and has no row.
