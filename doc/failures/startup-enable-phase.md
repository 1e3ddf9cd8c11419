# Start-up that waited for the clock edge after enable

The logic powered the analog part (en_a) and raised reset (rst_i) at the first rising clock edge at which it saw enable high. The start-up bench raised enable 50 ns before that edge, so en_a followed enable almost at once, and the row startup was met with 3.415 us at slow. A timer on clk raises enable just after a rising edge, a whole period before the logic samples it, and no bench raised enable at that phase.

The bench startup_timer, the same run with enable 5 ns after a rising edge, showed the miss on the extracted int1 at slow: en_a rose 0.990 us after enable, reset was released at 4.99 us, and X1's output common mode settled only 4.595 us after enable, against 4 us.

## Cause

The analog part needs about 3 to 3.5 us from en_a at slow, int1's output common mode being the last to settle, and the wait for the sampling edge adds up to one clock period to that. The conversion itself was not harmed, because reset is released at edge 5 in either case.

## Fix in the logic

en_a and rst_i now follow enable itself: en_a is enable and not data-ready, and rst_i is enable and not the register that edge 5 sets. Both registers are cleared at an edge with enable low, so the two outputs are free of glitches as long as enable comes from a timer on clk. The wake counter, the 256 counted cycles and data-ready at edge 261 are as before, and en_a now also falls as soon as enable falls. The logic bench checks en_a and rst_i after each change of enable and before the edge that samples it, and the earlier logic fails it with 94 mismatches.

With this alone, startup_timer gave 3.515, 2.985 and 2.825 us at tt, slow and fast, but two other faults came to light.

## The common mode at fast_passives_high

The crossing fast_passives_high then missed the row startup (4.075 us in the CI run of 4245e8d). In reset, X1's output common mode approaches a level about 10.5 mV under the one it runs at after the release (at 1.5 pF), and the bench holds it to 10 mV of the running level. With reset raised at the edge, the common mode had not quite reached that level at the release (9.74 mV). Reset now starts with enable, whose bench phase falls in p2, and the common mode came 10.27 mV under. The earlier logic with en_a alone moved to enable gave 10.35 mV, so the length of the reset was not the cause. The chopper was not either: the same run with chop_en low gave 10.41 mV.

A probe of vocm, cmfb1's output and ib3 showed them within 0.5 mV of their running levels in reset, so the level that cmfb1's sense capacitors hold differs between the reset, where the preset capacitors join them in each p1, and the running loop. The charge of the preset switches sets it. The running level itself moves with the sensor: X1's reset level lay 14.1 mV under it at 1.0 pF and 7.4 mV at 2.0 pF, and the row runs at 1.5 pF alone. Runs of the crossing's startup deck on netlists with the preset switches resized:

| Preset switches | fast_passives_high, reset level and peak after the release | fast, reset level and peak |
|---|---|---|
| as drawn (nfets W = 4, output pfets W = 8) | -10.26, +2.53 mV | -7.81, +7.65 mV |
| nfets on cmfb1's output W = 1 | -12.17, -1.02 mV | |
| the same nfets W = 6 | -7.73, +6.18 mV | -4.11, +13.12 mV |
| the same nfets W = 8 | -5.00, +10.11 mV | |
| output pfets W = 12 | -11.17, +1.60 mV | -8.88, +6.68 mV |
| output pfets W = 4 | -9.11, +3.69 mV | -6.16, +9.28 mV |

Each resizing moves the reset level and the peak after the release together, so the span between them, 12.8 mV at fast_passives_high and 15.4 mV at fast, stays. The output pfets at W = 4 placed both corners' spans inside the 10 mV band, were drawn, and passed int1.toml. In the CI run of 217b3ec, though, the noise bench's row chopper_alternating fell from 0.875 to 0.719 at slow against its 0.75. The held rest runs gave the same drifts as before (-0.00202 and +0.00220 vref a cycle), and only the toggling run moved, by 3.3e-4 vref a cycle. The rest runs start 4.5 cycles after a reset, so the preset's level after the release may reach them, but that was not separated from the other changes of the drawing. The pfets were drawn back at W = 8.

## The reset kick at tt

With the pfets at W = 4, startup_timer at tt gave 4.515 us, set by X1 in reset and not by the common mode. Each start of p2 in reset joined S to the summing node while the plates stepped, and X1 moved by 1.0 to 1.4% of vref for about 3 ns before the output short pulled it back. The bench judges X1 to 1% on its 10 ns samples, so the figure followed where the samples fell: 3.515 us with the pfets as drawn and 4.51 us with 1 ns steps. The plate drivers beside int1 now hold the plates at their p1 levels through reset, through a gate of p2 with the inverse of reset. No charge then crosses S in reset, X1 stays within 0.57% of vref there with 1 ns steps (a run with the pfets at W = 4), and startup_timer at tt gives 2.549 us with 1 ns steps. The first p2 after the release steps the plates as before.

Holding the plates also raised X1's reset level at fast_passives_high by about 0.7 mV and lowered the peak after the release, and with the pfets as drawn that crossing now gives -9.65 and +1.72 mV, inside the band by 0.35 mV.

## Result

Runs of one deck at one corner, on the extracted int1 with the preset switches as drawn and the plates held through reset, 10 ns samples:

| Bench | tt | slow | fast |
|---|---|---|---|
| startup_timer | 2.595 us | 2.965 us | 2.925 us |
| startup | 2.705 us | 3.085 us | 2.395 us |

The six crossings of the start-up bench gave 2.055 to 3.125 us, the longest at slow_passives_low. From 1 us before the release to the end of the first cycle after it, X1's common mode kept within 9.7 mV of its running level (fast_passives_high) and int2's within 9.5 mV (startup_timer at fast), against the bench's 10 mV.
