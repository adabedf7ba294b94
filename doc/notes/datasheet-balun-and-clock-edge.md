# Datasheet: balun ratio and CLK edge left open

The datasheet gave the RF drive as 0 dBm from 50 ohm through a balun without its ratio, and the calibration clock without its edge. Every bench drives RFINP and RFINN through the 1:2.83 balun (200 ohm a side), and the driver inputs are capacitive, so the gate swing, the full scale and the loop's forward gain follow the ratio.

With an ideal 1:1 balun (25 ohm a side, tap floating) at ss_hot, the extracted core read a full scale of 10.27 dBm against 12.1 dBm with the 1:2.83 balun. After calibration (kept code 31) the 3 dB step down from +10 dBm settled to 0.5 dB in 0.55 us, and with the drive at -3 dBm and IBIAS at 9.5 uA the output stopped at 7.9 dBm with the integrator at its rail, a level error of -1.9 dB at +10 dBm. The same cases with the 1:2.83 balun settle in 0.32 us and hold the level within 0.22 dB. At tt with RF off, the co-simulated top level reached CALDONE with 1 ns and 2 ns CLK edges, but with 5 ns and 10 ns edges ngspice stopped with a time reversal in the Icarus shim before CALDONE. The input bridge (0.6 and 1.2 V) passes an unknown state to the logic while CLK is between its thresholds, and slower edges make that state last longer. No run has shown that the unknown state causes the time reversal.

These runs were made on the circuit of the datasheet outside the project's make targets and are not repeated by any target. The datasheet now names the 1:2.83 balun in the ports table and the operating conditions, and gives CLK edges of 2 ns or less for the co-simulated top level. The circuit is unchanged.
