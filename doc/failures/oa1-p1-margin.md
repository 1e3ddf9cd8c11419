# OA1 phase margin in the hold phase

The first oa1 had a 3 kOhm nulling resistor in series with each Miller capacitor. oa1_loop gave 60 degrees in the integrate configuration but 32 degrees at tt and 26 degrees at fast in the hold configuration, where the feedback factor is near 0.55 and int2's sampling capacitor loads the outputs. The resistor was too small to move the Miller zero into the left half plane, far enough to meet the output pole.

The fix lengthens the res_high_po nulling resistor to L = 12 um, so the zero sits near the output pole in p1. Too long a resistor fails at slow instead, where the resistor corner is high and the loop gain flattens around 0 dB (31 degrees at slow with L = 20 um). With L = 12 um oa1_loop gives 72, 68 and 62 degrees at tt, slow and fast.
