# erramp offset from the folded-cascode loads

Once the trim DAC units became separate instances, the startcal mismatch set (20 samples, tt, schematic) gave a loop offset before trim of 2.72 mV sigma against the 2.2 mV budget, while the detector core alone stayed at about 1.42 mV. The error amplifier's own offset was the larger part. Run alone at tt with 20 seeds and its output held at 0.9 V, the OTA gave 2.41 mV sigma at an input of 1.45 V. At that input only the n pair is on, and both the folding current sources (40/2 pfet at 47 uA) and the mirror (8/1.4 nfet at 25 uA) had a transconductance close to the pair's own (1.2 and 0.9 times), so each added more offset than the pair itself.

More gate area alone could not fix it without losing phase margin. Doubling the mirror area cost about 6 degrees at tt, and a 24/3 input pair cost 8 to 11 degrees through its input capacitance. The loads are now degenerated instead:

| device | before | after |
|---|---|---|
| MT1, MT2 | 40/2, gate on ibias | 40/2, two fingers, 3.3 kohm source resistors RT1 and RT2, gate on a diode of their own (MBT with RBT, 10 uA from MB9) |
| MM1, MM2 | 8/1.4 | 11.3/1.4, two fingers, 3.5 kohm source resistors RM1 and RM2 bypassed by 1.8 pF (CM1, CM2) |
| RB1, RB2 | 35 kohm | 50 and 73 kohm, for the headroom that the resistors take |
| MTC1, MTC2, MBC1, MBC2 | L = 0.5 | L = 0.35 |
| MN1, MN2, MP1, MP2 | one finger | two fingers, same size |
| RZ | 2.8 kohm | 3.7 kohm |

Without the bypass capacitors the mirror resistors cost about 5 degrees at a 0.6 V input at ff, 85 C, low R and C. The offset is a DC quantity, so the degeneration is only needed at low frequency, and above 25 MHz the mirror behaves as before. The shorter cascodes, the shared drains and the larger RZ give back the rest of the margin. The resistors take most of the headroom at a 0.6 V input, where the mirror carries 60 uA, so RB1 and RB2 were chosen for the ss and ff corners together. At ss -40 C with a 0.6 V input MT1 keeps only about 10 mV over its saturation voltage.

The same 20 seeds now give 1.20 mV at 1.45 V and 1.81 mV at 0.6 V. With the extracted detector core the startcal mismatch set gives 1.44 mV for the loop offset before trim and at most 0.17 mV after it. With the detector core's schematic it gives 2.20 mV and 0.20 mV, of which the core's own vdet - vrep at mid code is 1.56 mV, so the amplifier's share there is about 1.1 mV. The erramp bench gives 64.0 degrees or more of phase margin at every locked corner and at the ff 85 C low-RC and ss 85 C low-RC crossings, with GBW of at least 104 MHz and at most 0.44 mA.
