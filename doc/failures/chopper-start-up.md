# The chopped OA1 missed start-up once drawn

OA1 chopped at fs/2 (switches at the pair's gates, at the folding nodes and at the load drains, the pair at 100 um2, the sinks and bias mirror at about 0.35 V of overdrive, nulling resistors at L = 12 um) met its own rows on the schematic: oa1_pm 82.1, 81.6 and 67.2 degrees at tt, slow and fast, and the start-up bench 3.045 us at tt and 2.765 us at fast with the whole block on its schematic. Drawn into int1, it passed int1.toml (DRC, LVS, int1_pm 59.1 degrees at fast), and mean128 at tt and 1.5 pF gave 0.42% of full scale and 146.7 uA.

The start-up bench on the extracted int1 then missed. X1's output common mode rose by 15 to 18 mV in the first cycle after the release of reset and took about 4 us to return, against the 10 mV band that the row holds through the first cycle after the release. The miss did not depend on the chopper switching: it was the same with chop_en low.

| Drawing of the chopped int1 | tt | slow | fast |
|---|---|---|---|
| chopper beside the pair, channel and capacitor row as before | 2.875 us | 3.425 us | 5.055 us |
| the same with no stub over the pair (finding T8) | 5.055 us | | 5.055 us |
| the same with the channel ordered suma, sense, vss, mirror, sumb (findings T8 and T10) | 5.055 us | | |
| outputs on the channel's last tracks, beside no clock | 5.055 us | 3.445 us | 5.055 us |

Balancing the extracted capacitance of the folding, cascode and load nodes, of the first-stage outputs or of the outputs did not move the fast corner, and neither did the earlier finger-joining step.

## Cause

A run of the start-up deck at fast with OA1's common-mode node (cmfb1), its first-stage outputs and vocm saved showed X1's common mode rising by 17 mV after the release while cmfb1, the first stage's common mode and vocm moved by less than 2 mV. The charge held on cmfb1's sense capacitors had therefore changed at the release. The extraction gave 3.7 fF from rst to OA1's side of the node (cmfb_in), where the earlier drawing had 1.3 fF: the chopper's new nets had moved the channel's packing so that rst took the track beside cmfb_in for 38 um. The 2 V fall of rst at the release pushes about 7 fC into a node of about 0.5 pF, and the refresh, which removes half the error a cycle, needs several cycles to return it. With that one capacitor moved to vss in a copy of the extracted netlist, the fast corner gave 2.705 us.

## Fix

The channel's packing now takes a list of nets that must not run beside each other on neighbouring tracks, and OA1's common-mode node (cmfb_in and cmfb_out) is kept off the tracks beside rst, rstbar, cmfb1's preset lines, en and OA1's enable line. The largest coupling from these nets to the node is now 2.1 fF from the preset line, which pulses only during reset, and 0.6 fF from rst. With the drawing that also carries findings T8 and T10 the start-up bench gives 2.915, 3.335 and 2.835 us at tt, slow and fast, and int1.toml ends with SIGNOFF PASS (int1_pm 58.8 degrees at fast).

## The margin left at fast

With the chopper block that takes the logic's bit once a cycle (the note on chopper latches that flipped and raced the logic), the drawing above gives 2.905, 3.405 and 2.755 us at tt, slow and fast. Two further drawings passed int1.toml and were taken out again, because start-up at fast missed with this chopper block:

| Drawing | fast |
|---|---|
| OA1's sinks interleaved in common centroid with end dummies in one ring (finding T7) | 5.055 us |
| the array's top-plate straps in the gaps between rows, with vss shields (finding T9) | 4.945 us |
| both, with a vss shield above suma | 5.055 us |
| the drawing above with OA1's output sinks and cmfb1's replica at L = 1 um and half the width | 2.615 us, but 5.055 us at tt |

Each had met the row with the earlier chopper block. A run at fast on the drawing above with the output common mode saved shows why the margin is small. X1's common mode sits about 5 mV higher in p2 than in p1 in every cycle, and in the first p2 after the release, where X1 steps by 258 mV, it sits 7 mV above its running p2 level. It follows X1's swing by about 3.5% in either direction. In p2 only cmfb1's two 0.2 pF sense capacitors hold OA1's common-mode node against about 0.3 pF of sink gates and wiring, and in p1 the refresh capacitors join them. The cycle mean that the row judges through the first cycle after the release reaches 8.9 mV against 10 mV, so any change to the drawing's capacitances can move the fast corner across the band. The margin stands on the pending list.
