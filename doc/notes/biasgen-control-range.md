# Output jump at the control threshold

With the driver gates at the replica gate voltage, the output went from -30 dBm to +7 dBm over 20 mV of vctrl, because the replica reaches 0.6 V of gate bias within the first microampere and the 1.3 V peak-to-peak gate drive then conducts hard. The driver gates are now fed 0.33 V below the replica gate, through a resistor carrying the follower standing current, so the peak gate voltage rather than the quiescent one tracks the replica. Output now rises smoothly from -15 dBm, and the full-scale output spread between ss_hot at 3.0 V and ff_cold at 4.2 V fell from about 4.5 dB to 2 dB.
