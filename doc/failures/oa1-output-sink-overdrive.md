# Start-up missed with OA1's output sinks at a high overdrive

The second attempt at the chopped OA1's thermal noise also put its output sinks at about 0.35 V of overdrive (W = 2.1 um, L = 2 um), matched in density to the new bias diode, with cmfb1's replica diode resized to follow. The start-up bench then gave 5.055 us at tt, at slow and at all six crossings, with chop_en high or low. X1's output common mode was still falling at the release of reset (from 1.18 V two cycles before it to 0.97 V at tt and 1.98 V, against 0.96 V at the end), because the common-mode loop, whose gain runs through the output sinks' transconductance, had slowed by about four times. Output sinks of L = 6 um at the same density (W = 6.75 um) did the same.

The output sinks and the replica diode are back at their earlier sizes (W = 8.4 um, L = 2 um, and W = 1 um, L = 2 um), while the sinks and the bias mirror keep the higher overdrive. The bias diode therefore no longer matches the output sinks, so oa1_loop and oa1_noise take cmfb1's reference from a replica diode of their own, as int1 does, instead of OA1's bias diode.
