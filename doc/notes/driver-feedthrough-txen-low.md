# Output with TXEN low

With TXEN low the distributor forces zero control current and the biasgens pulled the driver gates to 0 V, yet the output stayed at -29.9 dBm at tt and ss_hot and -33.4 dBm at ss_cold, over the -36 dBm floor of the power-versus-time mask. The peaks of the RF gate drive still turned the input devices on for part of each cycle.

Each driver gate now has an nfet_g5v0d10v5 clamp to VSS (56/0.5), driven from off, which the distributor makes at VBAT level from fwd_en through its level shifter and an inverter (M31, M32). The biasgen bench reads -48.1 to -49.8 dBm with fwd_en low at tt, ss_cold, ss_hot and ff_cold (schematic), and the output returns within 1 dB of its level 40 to 51 ns after fwd_en rises with 10 uA of control current, most of it spent charging ictl from zero. What remains is linear coupling of the carrier through the clamped input devices and cascodes.
