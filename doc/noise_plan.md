# Noise plan

Noise reaches the code as charge that int1 keeps once a cycle. At the end of p1 the resets of S and of half B's mirror each leave kT/C on their islands. At the end of p2 the join switches open and each island keeps C times the voltage that OA1's noise, the switch and the plate drivers left on it. Both samples enter int1 like the input, so the code weights them with the sinc3 taps of D = 86 over the 256 counted cycles. The white weight is 0.006396 (sum of squared taps over the squared sum, 0.080 in rms). Noise that int2 adds to X1 refers back to the input through (1 - z^-1)/g1, and its weight is 1.57e-6. OA1's flicker noise acts through the same path as its offset, C_S Vos each cycle, and nothing samples it twice to cancel it.

## Benches and model

The bench oa1_noise is a .noise deck of OA1 and cmfb1 with the loads of int1. Its integrate configuration (p2) holds both Cint halves, S with the pad, the sensor and its 1 kOhm, Coff, Cref, the trimdac cell, the mirror and the kit join switches at their gate levels, with the plates on refdrv cells. Its reset configuration (p1) holds the reset switches on S and the mirror and OA1 in hold with int2's sampling load. Each island's charge is the integral of the currents through both of its switches, so the figure is the charge that the island holds when its switch opens. The band below fs/2 is weighted by the exact sinc3 response, and the band above enters as white noise. Integration starts at 1 Hz, which stands for repeated conversions over about a second. The deck also measures the corner's capacitance of S, of the bank, of one array unit and of the mirror.

| Figure | Meaning | fast | tt | slow |
|---|---|---|---|---|
| c_s_pf | S at 2.0 pF with the bank | 6.83 | 7.28 | 7.77 |
| c_mirror_pf | half B's mirror | 5.31 | 6.03 | 6.80 |
| q_p2_ac | charge left by the join, both halves, per cycle | 497 | 492 | 480 |
| q_p2_low_code_ac | its band below fs/2 through sinc3, per code | 63 | 65 | 65 |
| q_p1_ac | charge left by the resets, per cycle | 224 | 215 | 198 |
| oa1_out_noise_uv | OA1 differential output noise in p2 | 274 | 235 | 206 |
| oa1_out_noise_p1_uv | the same in p1, seen by int2 | 244 | 219 | 209 |

These are schematic figures from `signoff sim signoff/cdc.toml oa1_noise --corner CORNER` at Cx = 2.0 pF, with OA1 as adopted for its offset (finding M2, sinks W = 27 um, L = 6 um, loads L = 4 um). The estimate made before that change, with sinks of W = 9 um, L = 2 um, is kept below where it explains the levers. The gains come from the oa1_loop and oa2_loop benches of the same corner (OA1 87.5, 93.8 and 94.0 dB, OA2 61.4, 65.3 and 68.6 dB at fast, tt and slow). The reset figure is 8.5% below kT/C of the same capacitance at every corner, most likely from the switch model's thermal noise at zero drain voltage, so the model takes kT/C itself, which is the larger. `python3 -m model.noise_plan` reads the bench log with the oa1_loop and oa2_loop logs of the same corner. It gives each share per cycle and per code at 1.0, 1.5 and 2.0 pF, scaling OA1's share with the capacitance that holds it, and then runs the seeded repeated conversions.

## Estimate

| Share at 2.0 pF, aF rms per code | fast | tt | slow | before the OA1 change, fast |
|---|---|---|---|---|
| S reset (without the bank) | 15.6 | 14.6 | 13.2 | 15.6 |
| bank reset | 4.8 | 4.9 | 4.8 | 4.8 |
| mirror reset | 14.4 | 14.1 | 13.2 | 14.4 |
| join sample below fs/2 (OA1 flicker) | 70.4 | 71.8 | 71.9 | 175.3 |
| join sample above fs/2 (OA1 thermal) | 41.6 | 41.3 | 40.6 | 49.9 |
| int2 sampling | 1.4 | 1.2 | 1.0 | 1.4 |
| OA1 in hold | 1.4 | 1.2 | 1.2 | 1.5 |
| analog total at 2.0 pF | 84.6 | 85.4 | 84.8 | 183.6 |
| analog total at 1.5 pF | 81.3 | 82.3 | 82.0 | 176.1 |
| analog total at 1.0 pF | 77.9 | 79.2 | 79.1 | 168.6 |

Before the OA1 change, ngspice's device contributions (the same deck at fast with a summary per device, run outside the bench) attributed 73% of the band below fs/2 to the flicker noise of OA1's folded-cascode sinks (XMsink, nfet W = 9, L = 2, 21 uA, gm about that of the input pair). The larger sinks of the adopted OA1 cut that band by a factor of 2.5; the device summary was not run again. The same sinks give 43% of the band above fs/2 as thermal noise, the input pair 12% and the output sinks 8%. The join switches leave only 71 aC each, far below the kT/C of the reset, because the summing node is no ground above OA1's bandwidth. The kT/C of the resets alone comes to 21.8 aF per code at fast. Flicker makes tt and slow slightly worse than fast.

The seeded study (`python3 -m model.noise_plan ... --offset-mv 4.77 --hysteresis-mv 0.25`) runs 300 conversions a point from reset (seeds 1 to 5) with the loop equations, leakage from OA1's and OA2's gain at the corner (int1 0.007% and int2 0.13% at fast, 0.003% and 0.06 to 0.08% at tt and slow, with the adopted OA1), a comparator offset of 4.77 mV and a hysteresis of 0.25 mV (sigma and largest hysteresis of the 4-seed mismatch run `signoff sim signoff/cdc.toml cmp --corner tt --samples 4`, whose schematic offset is zero), and the logic's own rounding and saturation. With the review's settings (design review, case S1) it gives 37, 26, 34, 28, 35 aF for 20 aF of analog noise, which matches that study.

| Code rms, aF (model) | 1.0 pF | 1.25 pF | 1.5 pF | 1.75 pF | 2.0 pF |
|---|---|---|---|---|---|
| fast | 96.8 | 83.3 | 95.7 | 86.3 | 93.7 |
| tt | 100.0 | 84.1 | 97.5 | 88.1 | 101.1 |
| slow | 104.0 | 83.4 | 97.5 | 87.3 | 99.6 |

Before the OA1 change the same study gave 174 to 190 aF. The noise row (at most 40 aF per code) is missed by a factor of 2.6. The figure is an estimate from .noise and kT/C, not a periodic noise analysis.

## Half B's mirror

The mirror keeps its reset and join switches. A charge model of both summing-node islands (in `model.noise_plan`, an ideal OA1 and one packet into half A) shows why. With the mirror switched, the summing nodes' common mode settles within a few cycles and the differential state keeps 95% of the packet after 300 cycles at fast, a gain term that the loop absorbs. With the mirror left joined, island B never changes its charge, so the common-mode charge that S's reset removes from half A comes out of the differential state. int1 then leaks C_S/(2 Cint + C_S + C_mirror) a cycle, 35.6% at fast, 34.2% at tt and 32.9% at slow, against the 0.02% of OA1's finite gain. The saving it would buy, 14.4 aF of mirror reset, cannot be had this way.

## Levers

The levers were worked out before the OA1 change, on the earlier design. The table gives the analog figure at fast and 2.0 pF for each change, from the device contributions above scaled by square-law device relations, and the code rms that the seeded study then gives. These are model estimates, not simulated circuits.

| Change | Cell | Analog, aF | Code at 2.0 pF | Code at 1.5 pF |
|---|---|---|---|---|
| present design | | 184 | 179 | 180 |
| bank units off S when unselected (0.2 of 0.6 pF stays) | trimdac | 176 | 175 | 179 |
| OA1 sinks, their mirror diodes and the cross-coupled loads at 16 times the area and half the gm (sinks L = 8, W = 36) | oa1 | 54 | 63 | 76 |
| input-pair current doubled (about 20 uA more, 151 of 160 uA) | oa1 | 127 | 129 | 133 |
| p2 bandwidth to 0.7 of today, which settling at slow allows (292 of 400 ns used) | oa1 | 180 | 177 | 184 |
| all four above | oa1, trimdac | 37.5 | 50 | 64 |
| OA1 chopped at fs/2, where sinc3 has a null | int1 | 53 | 64 | 73 |
| chopping and all four above | int1, oa1, trimdac | 31.1 | 49 | 61 |
| kT/C of the resets only, bank off S | | 21.4 | 37 | 58 |

The present int1 topology reaches about 37 aF of analog noise with all four changes of oa1 and trimdac, and chopping takes it to about 31 aF. Neither meets the row. At the floor of 21 aF, where OA1 adds nothing, the limit cycles still give 37 aF at 2.0 pF and 58 aF at 1.5 pF, because int2 leaks only 0.13% with OA2 at 61 dB at fast (the plan assumed 50 dB and 0.5%). With int2 leaking 1% the floor gives 38, 26, 24, 25 and 39 aF over the five points, so the row needs both the kT/C floor and a loop whose limit cycles are broken. The noise row therefore stays open with the present architecture, on the pending list with this estimate. The best design found is OA1 with the larger, lower-gm sinks, the doubled input pair and the narrower p2 bandwidth, with the bank units off S, at about 37 aF analog and 50 aF per code at 2.0 pF and fast.

Not modelled here: the noise of vcmi and of the bias currents (ideal sources in the bench), of cmfb1's refresh and of the comparator, flicker below 1 Hz, and the flicker's correlation from cycle to cycle in the seeded study, which treats the analog total as white noise of the same per-code figure.
