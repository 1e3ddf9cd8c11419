# OA1's output chopper at the high-impedance node

The first chopped OA1 swapped its first-stage outputs between the cascode drains and the Miller nodes, with pfet_01v8_lvt switches of W = 2 um, L = 0.35 um. oa1_loop gave 70 degrees at tt but 33 degrees in p1 at slow, against 65 degrees for the same OA1 unchopped. At slow the switches see about 0.9 V of gate drive, and their resistance separated the load transistors' gates (four devices of W = 10 um, L = 4 um, near 1 pF) from the Miller node, which put a pole inside the loop's bandwidth. Wider switches (W = 4 um) reached 51 degrees, and moving the loads' gates behind the switches 36 degrees.

The chopper was moved to low-impedance nodes only. nfet_01v8 switches swap the folding nodes (pair and sink drains) between the nmos cascodes' sources, and pfet_01v8 switches swap the load drains between the pmos cascodes' sources, so that the pair, the sinks and the loads stay inside the chopper and the Miller node carries no switch. oa1_loop gave 53 degrees at slow with this arrangement and the old nulling resistor, for the reason below.

# OA1's margin at slow after the pair shrank

The input pair went from 500 to 100 um2 at the same W/L once the chopper took over its offset. Its smaller gate capacitance raised the feedback factor in p1, and with the nulling resistor at L = 15 um the loop gain above the Miller zero, near gm1 Rz beta, rose above 0 dB at slow. The loop then crossed 0 dB at 24 MHz, with 54.7 degrees unchopped and 52.7 degrees chopped. The nulling resistor was set to L = 12 um, and oa1_loop gave 82.5, 75.9 and 67.2 degrees at tt, slow and fast (schematic, chopper held straight).

The chopped OA1 is not in the product, because its drawn int1 missed the start-up row (the note on the chopped OA1's start-up).
