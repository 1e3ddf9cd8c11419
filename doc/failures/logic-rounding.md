# Rounding of the logic's code

The first cdc_logic scaled the sinc3 output by 864325 / 2^24, while 32768 / 86^3 as a fraction of 2^24 is 864320. The code then came out one count high for about a tenth of the even filter outputs near the top of the range, and the logic bench, replaying a first-order sigma-delta stream (case level_21 of the model, filter output 349832, exact code 18022.46), read 18023 where the model rounds to 18022. Even the right 24-bit constant leaves 2048 filter outputs that round the wrong way.

The fix scales by 442531753 / 2^33 in a 64-bit product. This is the fewest fraction bits for which every filter output from -636056 to 636056 rounds as the exact product does, as a comparison in Python over every even filter output showed (the output of 256 bits of plus or minus one is always even). The logic bench then reads 0 failures.
