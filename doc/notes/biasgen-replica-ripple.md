# Carrier ripple on ictl from a single replica

A replica of one driver device, driven from RFINP alone, puts its fundamental drain current into ictl. At ff_cold and 100 uA the ripple on ictl reached 350 mV peak to peak in block simulation. The driver follower, loaded by the gate capacitors, could not follow it, and rectification in its gate-source voltage lifted the driver gates 52 mV above the replica gate. Filtering the driver follower's input removed that, but the ripple then reached the replica gate through its own follower in antiphase with its RF drive, and the replica gate ended 15 to 19 mV above the driver gates. Either way the driver current at full scale moved by tens of percent against the replica ratio.

The replica is now a pair, one device on each RF input, with the drains joined at ictl. Their fundamental currents cancel and the ripple falls to about 30 mV at twice the carrier, which has no first-order effect on the replica's drive. The driver gates now sit within 3 mV of the replica gates at every corner and current run (block simulation). The pair also loads RFINP and RFINN equally.
