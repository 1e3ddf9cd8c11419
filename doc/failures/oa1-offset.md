# OA1's offset set by its current sources, not its input pair

With every cdc bench on the extracted int1, mean128's four fixed-seed mismatch samples read 4.51, 0.50, 0.40 and 2.16% of full scale at 1.0 pF and 5.26, 0.51, 0.41 and 2.65% at 2.0 pF, against the 2% row mean_mismatch. Each sample moves both capacitances the same way, so the error is an offset, and at 0.8% of full scale per millivolt of OA1 offset the worst sample holds about 6 mV. The same row had passed on the schematic with a worst sample of 1.47%. The extracted netlist lists its devices in another order, so the same seeds give other draws.

The kit's mismatch coefficients put most of OA1's input-referred offset in the first stage's current sources. The lvt pfet loads (W = 10 um, L = 1 um, 10.9 mV um) spread by about 3.4 mV each, and the nfet sinks (W = 9 um, L = 2 um, 3.36 mV um) by about 0.8 mV each, against 0.26 mV for each 500 um2 device of the input pair. Referred to the input through the ratio of their transconductance to the pair's, the loads alone give about 1.8 mV and the whole amplifier about 2 mV of sigma, 1.6% of full scale. The plan had budgeted the input pair alone (0.35 mV).

One attempt at a fix was simulated in oa1_loop on the schematic and then reverted.

| Change | OA1 margin in p1, tt / slow / fast |
|---|---|
| before | 72 / 68 / 62 deg |
| sinks W = 27 um, L = 6 um, with their mirror references at L = 6 um | 71 / 61 / 63 deg |
| the same and loads W = 30 um, L = 3 um | 52 / 42 / 47 deg |
| loads W = 10 um, L = 4 um, output devices L = 4 um | 25 / 36 / 17 deg |
| loads W = 10 um, L = 4 um, output devices L = 1 um | output stage at about five times its current |

The larger loads add their gate capacitance to the first-stage outputs, where the Miller compensation sets the margin in p1.

A second attempt searched 30 sets of sizes in oa1_loop on the schematic and kept the best. Its loads are W = 10 um, L = 4 um, its sinks W = 27 um, L = 6 um with their mirror references at L = 6 um, the pmos cascode bias diode at L = 2 um, the output devices W = 7 um, L = 1 um, the Miller capacitors 39 by 39 um and the nulling resistors L = 15 um. By the kit's coefficients, referred through each device's transconductance, its offset sigma is 0.92 mV at tt against 2.60 mV before, and a closed-loop mismatch deck of OA1 alone (8 seeds at tt, not kept in the project) read 0.73 mV rms against 2.43 mV. Its margin in p1 is 73.7, 68.1 and 63.7 degrees at tt, slow and fast, but it settles to 0.05% in 432, 538 and 393 ns against the plan's 400 ns, slews at about half the former rate, and draws 6 uA more. The output devices then carry 21 uA against the 17.5 uA that the output sinks are sized for, which moves the common-mode loop's static error to 37 to 57 mV. Slow settling follows the margin in p2, where the Miller zero falls below the crossover, and the nulling resistor reads high at slow while the output devices' transconductance is highest there. A nulling resistor that tracks the output devices' transconductance, or compensation through the cascode nodes, is likely needed as well. The candidate was not adopted, because it changes the drawn int1 and misses the plan's settling at slow.

The row stays open. The fix needs OA1's first stage redesigned with larger, lower-gm loads and sinks and its compensation retuned, which is also the main lever of the noise estimate (doc/noise_plan.md), and it changes the drawn int1.
