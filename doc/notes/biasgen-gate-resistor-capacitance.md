# Replica gate resistor capacitance

The replica gate resistors set the pole inside the replica loop and must be large against the coupling unit's reactance. Built as fourteen 2.4 kohm units of res_high_po 1.41 um wide, each added 24 fF of poly-to-substrate capacitance along its length, as much as the replica's coupling unit and gate together. The replica then saw a smaller RF swing than the drivers and needed a higher gate bias for the same current, so the drivers drew up to three times their share at the low end (ss_cold, 2 uA, block simulation) and the law bent below 10 uA. Each resistor is now one 0.35 um wide res_high_po of 34 kohm, with about 1 fF of parasitic capacitance.
