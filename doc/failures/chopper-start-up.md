# The chopped OA1 missed start-up once drawn

OA1 chopped at fs/2 (switches at the pair's gates, at the folding nodes and at the load drains, the pair at 100 um2, the sinks and bias mirror at about 0.35 V of overdrive, nulling resistors at L = 12 um) met its own rows on the schematic: oa1_pm 82.1, 81.6 and 67.2 degrees at tt, slow and fast, and the start-up bench 3.045 us at tt and 2.765 us at fast with the whole block on its schematic. Drawn into int1, it passed int1.toml (DRC, LVS, int1_pm 59.1 degrees at fast), and mean128 at tt and 1.5 pF gave 0.42% of full scale and 146.7 uA.

The start-up bench on the extracted int1 then missed. X1's output common mode rose by 15 to 18 mV in the first cycles after the release of reset and took about 4 us to return, against the 10 mV band that the row holds through the first cycle after the release. On the same X1 trajectory at fast, the earlier OA1 in its earlier drawing rises by 6.5 mV. The miss does not depend on the chopper switching: it was the same with chop_en low.

| Drawing of the chopped int1 | tt | slow | fast |
|---|---|---|---|
| chopper beside the pair, channel and capacitor row as before | 2.875 us | 3.425 us | 5.055 us |
| the same with no stub over the pair (finding T8) | 5.055 us | | 5.055 us |
| the same with the channel ordered suma, sense, vss, mirror, sumb (findings T8 and T10) | 5.055 us | | |
| outputs on the channel's last tracks, beside no clock | 5.055 us | 3.445 us | 5.055 us |
| first row, output sinks at high overdrive (before the note on the output sinks) | 5.055 us | 5.055 us | |

Balancing the extracted capacitance of the folding, cascode and load nodes (14, 11 and 6 fF added to the lighter side), of the first-stage outputs (24 fF) or of the outputs (35 fF) left the fast corner at 5.055 us, and so did joining the fingers with the earlier finger-joining step. The cause was not found. The earlier OA1 already stepped its common mode by 6 to 8 mV at the release, which cmfb1's preset sets (the note on cmfb1's preset injection), so the preset and what the chopped first stage does to the common mode in the first cycles are the places to look next. Since every row met before must stay met, the chopped OA1, its chopper block and the drawing are not in the product. They stay in the repository's history, in the commits before the one that took them out, with the noise bench's rest runs that measured the chopper's alternating fraction (0.976 at tt on the drawn block) and its analog share (42.9 aF per code at tt, model).
