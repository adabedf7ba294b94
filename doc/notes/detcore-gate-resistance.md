# detcore: gate resistance of the detector fingers

The RF gate of the detector pair is the middle node of the MIM divider, and the poly of every finger on it is an RC line at 900 MHz. The first drawing split the pairs into 25 um fingers contacted at one end only. Each finger then held 1205 ohm of channel poly (25 squares at 48.2 ohm) and 90 ohm of head, two licons and two mcons in series with its 0.135 pF, about 1.5 kohm in all at the high resistor corner (55.8 ohm a square, 252 ohm a licon). The extraction is capacitance only, so no run saw it. By hand, ωRC is about 0.9 and the mean gate swing squared along the finger falls to 0.91 to 0.93, which would take the sensitivity from 4.30 to about 3.99 mV at tt and from 4.17 to about 3.78 mV at ss_hot, under the 4 mV limit.

## Method

scripts/gate_resistance.tcl takes a detector run folder of the sign-off (run.sp and cells.spice) with the flat layout of the same run (cells/detcore/flat.gds) and writes a copy of the netlist in which each finger on xdet_grf and xdet_gref is a line of 6 devices of the same w and l with m = 1/6, joined by the channel poly in equal segments. Each contacted end adds its poly to the licons, its licons and its mcons in series with the gate net. The finger length, the contacted ends and the contact counts are read from the layout, and the script fails unless the layout has as many fingers of the size as the netlist has transistors, all contacted alike. Sheet and contact resistances come from the extraction section of the kit's Magic technology file (sky130A.tech), in the variant of the run's resistor corner: typical, high (hrhc) or low (lrlc).

The bench deck is then rerun by hand on a copy of the run folder with the new netlist:

```
tclsh scripts/gate_resistance.tcl build/signoff/detcore/spec/detector/tt \
    build/signoff/detcore/cells/detcore/flat.gds build/gate/tt.spice
```

Splitting a finger into devices of m = 1/6 with zero resistance between them reproduces the plain figure exactly (4.2981 mV at tt on the first drawing), so the split itself does not move the result.

The segments have time constants of 1 to 5 ps, under the bench's 8.68 ps step, and trapezoidal integration rings on them. At the bench's own step the figure with the gate lines in reads 2 to 4% high, so that the redrawn core seemed to gain sensitivity from its gate resistance. The gate lines are therefore judged by two means that agree within 0.15%: the bench at a 2.17 ps step (1/512 of the period) with and without the lines, and the mean squared 900 MHz gate swing of the RF fingers from an AC run at the operating point, with and without the lines. The ratio multiplies the figure that the bench prints without the lines.

## Runs

All figures are on the extracted layout. "Before" is the drawing of 8c7cd80 (25 um fingers, one end), "after" the redrawn one (12.5 um fingers, both ends).

| drawing | corner | bench figure, no gate resistance (mV) | gate swing squared kept (AC) | sensitivity with gate resistance (mV) |
|---|---|---|---|---|
| before | tt | 4.298 | 0.895 | 3.85 |
| before | ss_hot | 4.167 | 0.853 | 3.56 |
| before | ss_cold | 5.422 | 0.844 | 4.58 |
| after | tt | 4.252 | 0.998 | 4.24 |
| after | ss_cold | 5.364 | 0.997 | 5.35 |
| after | ss_hot | 4.123 | 0.997 | 4.11 |
| after | ff_cold | 4.415 | 0.999 | 4.41 |

At the 2.17 ps step and tt, the first drawing reads 4.243 mV without and 3.794 mV with its gate lines (0.894 kept), and the redrawn one 4.197 and 4.191 mV (0.999 kept, with 2 segments a finger). At ss_hot the redrawn one reads 4.057 and 4.044 mV (0.997 kept). At the bench's 8.68 ps step the gate lines read 3.980 and 3.686 mV at tt and ss_hot on the first drawing, and 4.338 and 4.227 mV on the redrawn one, both high by the ringing above. The plain bench itself reads 1.3% above its 2.17 ps figure at tt on both drawings, and 1.6% at ss_hot on the redrawn one (4.123 against 4.057 mV).

At the crossed corner ss_lowrc_hot (ss at 85 C with low resistors and capacitors, the detector bench alone on the crossed configuration), the bench reads 3.383 mV on the first drawing and 3.340 mV on the redrawn one without gate resistance. The AC runs keep 0.931 and 0.999 of the gate swing squared, so with the gate resistance the core reads 3.15 and 3.34 mV there. The low resistor corner has the smallest gate resistance, and the miss at this corner comes from the load resistor and the mobility at 85 C, not from the gate.

The loss is larger than the hand estimate, which left out the 90 ohm of head and contacts (148 ohm at the high corner) in series with the whole finger. With them, an RC line model keeps 0.865 of the gate swing squared at tt and 0.809 at the high resistor corner, and the AC runs find 0.865 and 0.817 along the fingers at tt and ss_hot. The series resistance also lightens the load on the RF gate and raises its own swing squared by 3.5 to 4.4%, which gives back part of the loss.

## Fix

The pairs and MD are now drawn as 12.5 um fingers, ABCDDCBA four times between two dummies, each gate contacted at both ends and strapped from its bottom contact to its top one in metal2 over the finger. A finger then holds 603 ohm of channel poly with 90 ohm at each end, about 95 ohm seen from its gate at the typical corner against 490 ohm before, at half the capacitance, and the gate lines cost 0.1 to 0.3% of the sensitivity at every corner. DRC and LVS stay clean. LVS compares the total width, so it passed with the old finger counts in the schematic too, and the schematic now gives the pairs 8 fingers and MD 4, as drawn.

The straps and the longer row add about 20 fF to each divider gate, which costs 1% of the sensitivity without gate resistance. At ss_hot the core therefore reads 4.11 mV with its gate resistance, above the 4 mV limit but under 4.2 mV. The gate fingers no longer set that margin. Even the first drawing read 4.17 mV at ss_hot without any gate resistance, and the remaining loss is the divider gates' wiring (about 280 fF each against 1.9 pF of C2 and C4).
