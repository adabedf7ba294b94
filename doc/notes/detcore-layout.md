# detcore: drawn layout

detcore is drawn by one Magic script, layout/detcore.tcl, which places the kit's generated devices and draws every wire itself. `make layout` runs it, writes build/layout/detcore.gds and signs the core off with its own configuration (signoff/detcore.toml), which holds the detector sensitivity on the extracted core at the four corners. doc/detcore_layout.png is rendered from the GDS by doc/detcore_layout.py.

## Floorplan

The devices stand in rows on a common baseline, stacked from the bottom of the cell:

| row | contents |
|---|---|
| long resistors | RS, RX1, RX2 (1.41 um poly) and RL1, RL2 (5.73 um poly) |
| trim DAC array | 6 x 13 unit sources (W 1, L 8) inside one ring of dummy units, 8 x 15 in all |
| switches | bit switches, their inverters, the half-step switch, PI and PR |
| pairs and bias | the detector and replica fingers, MD, the constant-gm bias and start-up |
| resistor networks | 60 equal units (W 1.41, L 20) with two dummies at each end, then RI1 and RI2 |
| divider capacitors | 5 rows of 8 equal MIM units (8.05 um), a dummy unit at each row end |
| bias and filter capacitors | CD, CF1, CF2 |

## Matching

The detector pair (M1, M2) and the replica pair (M3, M4) are split into 12.5 um fingers and drawn as one device of 34 fingers, ABCDDCBA four times, with a dummy finger at both ends and one guard ring around all of them. Every pair shares a drain stripe with its own partner, so the centroids of all four devices coincide. MD, half a pair device, is drawn as four fingers of the same size. The schematic gives the same finger counts (nf 8 for each pair device, 4 for MD).

Every finger of the pairs and of MD has its gate contacted at both ends, because the poly of a finger is part of the RF divider at 900 MHz. A 25 um finger contacted at one end (1.3 to 1.5 kohm of poly and contacts against about 0.135 pF) took 10 to 16% off the sensitivity, and a 12.5 um finger contacted at both ends takes 0.1 to 0.3%. The note "detcore: gate resistance of the detector fingers" has the runs.

The 63 binary units, the half-step unit and the 14 reference diode units of the trim DAC are one array. Each bit takes point-symmetric pairs of positions spread over the array, so every bit has its centroid at the array centre. The least significant unit and the half-step unit take the two positions next to the centre. Every unit is a separate instance in the schematic too, so the mismatch set draws each unit on its own. The 20-sample set at tt (trimdac bench) then shows a largest DNL of 0.74 step, against 0.35 step while each bit was one instance with m copies and a single draw.

The replica chain and the gate network are one row of equal units. The p half (RDP, RA1 to RA3, RB1) is interleaved from the left and mirrored by the n half (RDN, RA4 to RA6, RB2) from the right, with the RDB units next to the centre.

The RF divider (C1, C2) and the reference divider (C3, C4) share one array of 40 units: 6, 14, 6 and 14. Each value occupies point-symmetric pairs of positions, and the C1 and C3 units sit next to each other in every row. Their ratio holds the divider at a = 0.25 with the gate capacitance.

## Wiring

Source, drain, plate and guard connections leave each device downwards and gates upwards, in metal1 (metal4 from the MIM plates), to horizontal metal2 tracks in the channel below or above the row. On the pair fingers and MD, a metal2 strap over each finger joins its bottom gate contact to its top one, and the source and drain stripes pass the bottom gate contacts in metal2 between two via1s, because metal1 there would come within 0.035 um of the contacts. Every net that has more than one track, and every port, gets a vertical metal3 trunk in the spine on the left edge. Ports are labelled on their trunks at the bottom edge of the cell.

| port | direction | description |
|---|---|---|
| vdd | supply | 1.8 V control supply |
| vss | ground | ground and substrate |
| rfout | input | output of the IP, through the MIM divider to the RF gate |
| vsetp, vsetn | input | set level |
| vcm | output | common-mode reference of the set level |
| vdet, vrep | output | detector and replica outputs |
| ibias | input | trim DAC reference current |
| t0 to t5, half | input | trim code and half step |

## Results

The core is 83,718 um2. Magic extracts 338 devices (190 nfet, 24 pfet, 71 poly resistors, 53 MIM units, dummies included) and 3.1 pF of wiring capacitance, and netgen matches 156 devices after parallel ones are merged. Both DRC decks report no error.

| corner | detector output at -10 dBm, schematic (mV) | extracted (mV) |
|---|---|---|
| tt | 4.55 | 4.25 |
| ss_cold | 5.80 | 5.36 |
| ss_hot | 4.45 | 4.12 |
| ff_cold | 4.67 | 4.41 |

The extracted figures are from `make layout`, which signs the core off with SIGNOFF PASS. The limit is 4 mV. The loss on the extracted core comes from the divider gates, which carry about 280 fF of wiring to ground and to each other besides 63 fF to rfout, against 1.9 pF of C2 and C4. The gate straps and the longer row of fingers added about 20 fF to each gate, which costs 1% of the sensitivity against the earlier 25 um fingers (4.30 and 4.17 mV at tt and ss_hot) when their gate resistance is left out. The longest part of both nets is the metal2 tracks of the capacitor channels. Both gates carry the same load, so the detector offset is not disturbed.
