# Comparator hysteresis from the output latch

The first comparator drove a NAND set-reset latch straight from the StrongARM nodes dp and dn. The input capacitance of a NAND gate depends on the state of its other input, so the node on the side of the last decision carried more charge and regenerated more slowly. The latch then repeated its previous decision. In the cmp bench at tt, q did not follow a 1 mV input of either sign and the up ramp tripped near +8 mV.

Each StrongARM node now drives an equal inverter, and the inverters drive a NOR set-reset latch. Both inverters sit at the same state through precharge, so dp and dn see the same load whatever was decided last. The cmp bench then resolved 1 mV of each sign at tt, slow and fast, with no hysteresis within its 0.5 mV step.

An operating point at fast (1.98 V, 85 C) with clk low then showed 0.2 uA in the comparator. Short-channel PMOS devices in the buffers and the latch leaked through their off state, and they now use L = 0.35 um, which brings it to 57 pA.
