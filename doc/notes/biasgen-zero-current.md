# Biasgen gate left at 0.21 V with zero control current

At ff and -40 C the replica drain (ictl) is a high-impedance node when the control current is zero, and leakage balance left it at 1.15 V, so the follower held the driver gates at 0.21 V and the RF feedthrough rose to -22 dBm. A 0.3 uA nfet bleed from the ibias mirror now discharges ictl, and the gates fall to under 1 mV at every corner run.

The bleed is too slow for fwd_en. With the gates clamped and ictl still charged, the driver follower would keep feeding current through the gate resistors into the clamps until the bleed had emptied ictl, which takes microseconds. An nfet switch driven by the clamp signal (M11) now empties ictl while fwd_en is low.
