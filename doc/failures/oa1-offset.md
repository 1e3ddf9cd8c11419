# OA1's offset set by its current sources, not its input pair

With every cdc bench on the extracted int1, mean128's four fixed-seed mismatch samples read 4.51, 0.50, 0.40 and 2.16% of full scale at 1.0 pF and 5.26, 0.51, 0.41 and 2.65% at 2.0 pF, against the 2% row mean_mismatch. Each sample moves both capacitances the same way, so the error is an offset, and at 0.8% of full scale per millivolt of OA1 offset the worst sample holds about 6 mV. The same row had passed on the schematic with a worst sample of 1.47%. The extracted netlist lists its devices in another order, so the same seeds give other draws.

The kit's mismatch coefficients put most of OA1's input-referred offset in the first stage's current sources. The lvt pfet loads (W = 10 um, L = 1 um, 10.9 mV um) spread by about 3.4 mV each, and the nfet sinks (W = 9 um, L = 2 um, 3.36 mV um) by about 0.8 mV each, against 0.26 mV for each 500 um2 device of the input pair. Referred to the input through the ratio of their transconductance to the pair's, the loads alone give about 1.8 mV and the whole amplifier about 2 mV of sigma, 1.6% of full scale. The plan had budgeted the input pair alone (0.35 mV).

The first attempt at a fix was simulated in oa1_loop on the schematic and then reverted.

| Change | OA1 margin in p1, tt / slow / fast |
|---|---|
| before | 72 / 68 / 62 deg |
| sinks W = 27 um, L = 6 um, with their mirror references at L = 6 um | 71 / 61 / 63 deg |
| the same and loads W = 30 um, L = 3 um | 52 / 42 / 47 deg |
| loads W = 10 um, L = 4 um, output devices L = 4 um | 25 / 36 / 17 deg |
| loads W = 10 um, L = 4 um, output devices L = 1 um | output stage at about five times its current |

The larger loads add their gate capacitance to the first-stage outputs, where the Miller compensation sets the margin in p1.

A second attempt searched 30 sets of sizes in oa1_loop on the schematic and kept the best. Its loads are W = 10 um, L = 4 um, its sinks W = 27 um, L = 6 um with their mirror references at L = 6 um, the pmos cascode bias diode at L = 2 um, the output devices W = 7 um, L = 1 um, the Miller capacitors 39 by 39 um and the nulling resistors L = 15 um. By the kit's coefficients, referred through each device's transconductance, its offset sigma is 0.92 mV at tt against 2.60 mV before, and a closed-loop mismatch deck of OA1 alone (8 seeds at tt, not kept in the project) read 0.73 mV rms against 2.43 mV. Its margin in p1 is 73.7, 68.1 and 63.7 degrees at tt, slow and fast, but it settles to 0.05% in 432, 538 and 393 ns against the plan's 400 ns, slews at about half the former rate, and draws 6 uA more. The output devices then carry 21 uA against the 17.5 uA that the output sinks are sized for, which moves the common-mode loop's static error to 37 to 57 mV. Slow settling follows the margin in p2, where the Miller zero falls below the crossover, and the nulling resistor reads high at slow while the output devices' transconductance is highest there. A nulling resistor that tracks the output devices' transconductance, or compensation through the cascode nodes, is likely needed as well. The candidate was not adopted, because it changes the drawn int1 and misses the plan's settling at slow.

The third attempt took the second set of sizes into the drawn int1 and judged it on the whole circuit rather than on the plan's settling time. Settling error and slew at the end of p2 scale input and reference alike, because both share the summing node, so the row that matters is the mean itself. Two changes were added. The output sinks went from W = 7 um to 8.4 um, so that they carry the output devices' 21 uA at the bias level and the common-mode loop's static error falls to 14 to 36 mV over the corners. The Miller capacitors became two units of 27.6 by 27.6 um each, because the kit's Magic generator draws no MIM side above 30 um and clipped a 39 um one to 30 um, which LVS caught.

| Figure, extracted int1 | before | third attempt |
|---|---|---|
| mean_mismatch, worst of 8 | 5.26% FS | 0.59% FS |
| mean_typ, worst of 3 | 0.20% FS | 0.32% FS |
| mean_corners, worst of 6 | 0.54% FS | 1.07% FS |
| active_current | 138.1 uA | 151.8 uA |
| int1_pm, worst corner | 58.0 deg | 62.6 deg |
| startup, worst corner | 3.645 us | 3.365 us |

Both columns come from `.ci/run` in a fresh clone, the second from the run whose figures the README gives. The first cut of the third attempt read 3.905 us of start-up at slow and missed row startup at one crossing, because cmfb1's preset settled to another level than its refresh. That was mended in cmfb1 (see the note on OA1's common mode at the release of reset). The fix was adopted and the row is met.
