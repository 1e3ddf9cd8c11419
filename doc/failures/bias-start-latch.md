# bias: start-up held on at slow

The first start-up circuit pulled its control node up through long pfets and let an nfet, gated by the core's diode node, pull it down once the core ran. At slow (ss, 1.62 V, -40 C) the core's diode node sits near the nfet threshold, so the detector never won. The kick device stayed on, shorted the pfet gate line to the diode node, and held the core at about a tenth of its current. bias_start showed ib1 at 0.53 uA instead of 5 uA at slow.

The detector now compares a pfet mirror of the running core (four units, 2 uA) with a weak long nfet whose gate sits at vocm. The running mirror wins at every corner, and the kick device is off once the core runs.
