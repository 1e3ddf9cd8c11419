# Noise bench

Noise reaches the code as charge that int1 keeps once a cycle. At the end of p1 the resets of S and of half B's mirror each leave kT/C on their islands. At the end of p2 the join switches open and each island keeps C times the voltage that OA1's noise, the switch and the plate drivers left on it. Both samples enter int1 like the input, so the code weights them with the sinc3 taps of D = 86 over the 256 counted cycles. The white weight is 0.006396 (sum of squared taps over the squared sum, 0.080 in rms). Noise that int2 adds to X1 refers back to the input through (1 - z^-1)/g1, and its weight is 1.57e-6. OA1's flicker noise acts through the same path as its offset, C_S Vos each cycle, and nothing samples it twice to cancel it.

The noise row is the code's rms over repeated conversions, so it holds quantization and rounding as the loop makes them. At 1.0, 1.5 and 2.0 pF the input is a simple fraction and the loop falls into short limit cycles, which a small analog noise breaks up into a code spread far larger than the white estimate.

## Operation

The bench `noise` is a command bench (`python3 -m benches.noise`) that lists oa1, cmfb1, oa2, cmfb2, cmp, refdrv and trimdac, the drawn int1, noc and the chopper's kit cells as its cells. At its corner it writes four block decks with the corner's header and the cells' netlist, and the chopper's rest deck, and runs them two at a time, one ngspice thread each.

| Deck | What the model takes from it |
|---|---|
| oa1_noise | the corner's capacitance of S, the bank, one array unit, the mirror and one input of OA1's pair, the charge that the join and the resets leave on the islands, and OA1's output noise in hold |
| oa1_loop | OA1's open-loop gain (gain_db), which sets int1's leak |
| oa2_loop | OA2's open-loop gain (gain_db), which sets int2's leak |
| cmp | the comparator's offset (offset_mv) and hysteresis (hyst_mv) |
| chop_rest | the fraction of OA1's error charge that the chopper alternates (chop_alternating), from the drawn int1 |

The deck oa1_noise is a .noise deck of OA1 and cmfb1 with the loads of int1. Its integrate configuration (p2) holds both Cint halves, S with the pad, the sensor and its 1 kOhm, Coff, Cref, the trimdac cell, the mirror and the kit join switches at their gate levels, with the plates on refdrv cells. Its reset configuration (p1) holds the reset switches on S and the mirror and OA1 in hold with int2's sampling load. Each island's charge is the integral of the currents through both of its switches, so the figure is the charge that the island holds when its switch opens. The band below fs/2 is weighted by the exact sinc3 response, and the band above enters as white noise. Integration starts at 1 Hz, which stands for repeated conversions over about a second.

The deck weights the same band a second time for a chopped OA1 (q_p2_low_chop_code_ac). The chopper turns the charge at f into charge at fs/2 - f, so the weight is the sinc3 response at fs/2 - f, |sin(D pi f T) / (D cos(pi f T))|^6 for even D. Its main lobe lies in the 11.6 kHz below fs/2, which a linear sweep of 401 points over the last 40 kHz resolves, and the log sweep covers the rest. A gate meter drives an ac current of 100 kHz into one input of a third OA1 held at p2's bias, with the other input on vcmi and the loop open at ac, and reads the capacitance of that input's gates through the chopper switch (c_gate_pf). Every OA1 in the deck is an instance of the wrapper oa1static, which writes OA1's ports out once. OA1 in the product has no chopper, so the wrapper passes its nine ports, and a chopped OA1 would be held in its straight state there.

The model (`model.noise`) turns these figures into one share per code for each source at each capacitance. The resets count as kT/C of the corner's capacitances, because the deck's reset figure reads 8.5% below kT/C of the same capacitance at every corner, most likely from the switch model's thermal noise at zero drain voltage. OA1's share scales with the capacitance that holds it. The chopper enters through the fraction a of OA1's error charge that alternates from cycle to cycle (chop_alternating), which a chopper run's log gives and which is 0 without one. The join sample's band below fs/2 then counts as sqrt(a^2 q_chop^2 + (1 - a)^2 q_plain^2), with q_chop and q_plain the deck's chopped and plain weightings, and the band above stays white. For a above 0 each toggle adds 8 kT C_eq of white charge, C_eq being the gate capacitance in series with its summing-node island (Cint, S being apart when the chopper toggles), scaled by a, and the gates' charge 2 C_gate X1/A adds 2 C_gate / (A Cint) to int1's leak a cycle. The total, divided by the white weight, is injected as white noise per cycle into seeded repeated conversions of the loop equations (g1 = 0.25, g2 = 1, g2' = 0.5), with int1 and int2 leaking through the measured gains, the comparator's measured offset and hysteresis, and the logic's own sinc3, rounding and saturation. Each of 1.0, 1.5 and 2.0 pF gets 1000 conversions from reset, with seeds 1, 2 and 3. A failed run, a missing or garbled figure, or a comparator run that found no trip point ends the bench with a non-zero exit.

| Printed figure | Meaning |
|---|---|
| code_af | worst code rms over 1.0, 1.5 and 2.0 pF, aF (rows noise and noise_stretch) |
| worst_cx_pf | the capacitance where code_af was found |
| code_af_1p0, code_af_1p5, code_af_2p0 | code rms at each capacitance |
| analog_code_af_1p0, _1p5, _2p0 | analog noise per code injected at each capacitance |
| analog_code_af | the largest of analog_code_af_1p0, _1p5 and _2p0 (the project's row noise_analog, at most 33 aF) |
| code_af_unchopped | code_af over the same seeds with chop_alternating at 0, as with chop_en low |
| chop_alternating | the alternating fraction of OA1's error charge that the model used, 0 without a chopper run (the project's row chopper_alternating, at least 0.75) |
| c_gate_pf | gate capacitance of one input of OA1's pair through its closed chopper switch, pF |
| chopper_code_af | the chopper's kT/C, 8 kT C_eq a toggle, at the worst capacitance |
| low_band_left_code_af | OA1's band below fs/2 that the chopper leaves unturned, (1 - chop_alternating) times the unchopped band, the largest over 1.0, 1.5 and 2.0 pF, against the plan's 3 aF for OA1's flicker chopped (reported, since chop_alternating is resolved only to about 0.13) |
| chop_drift_*, chop_oa1_drift, chop_sample | the rest runs' drifts in vref a cycle, OA1's reversing part and the seed of the sample judged |
| s_reset_code_af, trim_reset_code_af, mirror_reset_code_af | kT/C of the resets of S (without the bank), the bank and the mirror, at the worst capacitance |
| join_low_band_code_af, join_high_band_code_af | the join sample below fs/2 (mostly OA1 flicker, weighted for the chopper by chop_alternating) and above it (mostly OA1 thermal), at the worst capacitance |
| int2_sampling_code_af, oa1_hold_code_af | int2's sampling kT/C and OA1's hold noise, at the worst capacitance |
| leak1_pct, leak2_pct | int1's and int2's leak per cycle at the worst capacitance |
| oa1_gain_db, oa2_gain_db, cmp_offset_mv, cmp_hyst_mv, temperature_c | the block figures used |
| spice_cpu_s, model_cpu_s | CPU time of the four block runs and of the conversions |

The rest deck (benches/chop_rest.sp) runs the drawn int1 from its extraction with noc, the chopper block and int2's sampling load, the plates at rest and a 1.5 pF sensor, for 16 cycles after the release of reset. It runs three times, with the chopper held straight, held crossed and toggling as the logic toggles it, on each of three fixed mismatch samples (seeds 7, 8 and 9) and on the nominal circuit. X1's drift a cycle, fitted beside an alternating term, gives in each run the error charge that the loop integrates. The held runs split the sample's drift into OA1's part, which reverses with the chopper's state, and the rest. The bench judges the chopper on the sample whose OA1 part reverses most, since a sample with little offset measures nothing, and takes away the drift that toggling adds on the nominal circuit, so that what is left of OA1's part in the toggling run is the part the chopper did not turn. chop_alternating is 1 less that part, held between 0 and 1. A chopper that never toggles gives 0, and one that swaps only some of OA1 gives that share.

`python3 -m model.noise` runs the same model from the four logs of one corner's bench folder, and from a chopper run's log given with `--chop`. The bench takes the same log with `--chop`. The model's conversions can also take a charge per cycle injected beside the input, multiplied by (-1)^n when chopped, for studies of OA1's offset and drift with the chopper. The model command can replace the comparator's offset and hysteresis or the analog noise per code, for studies, and it also prints the charge model of half B's mirror.

## Results

These are model figures from the noise bench in the CI run that the README names, with OA1 chopped, its .noise and block runs from the schematics and the chopper's rest runs from the extracted int1.

| Figure, aF rms per code | tt | slow | fast |
|---|---|---|---|
| code_af | 73.2 | 74.0 | 73.5 |
| at 1.0 pF | 73.2 | 72.6 | 73.5 |
| at 1.5 pF | 72.8 | 71.4 | 72.4 |
| at 2.0 pF | 72.1 | 74.0 | 71.7 |
| analog noise at 2.0 pF (analog_code_af) | 45.3 | 42.8 | 48.0 |
| code_af with chop_en low (code_af_unchopped) | 111.6 | 108.6 | 112.0 |
| chop_alternating | 0.994 | 0.875 | 0.970 |
| low_band_left_code_af | 0.6 | 10.8 | 2.7 |

| Share at 2.0 pF, aF per code | tt | slow | fast |
|---|---|---|---|
| S reset (without the bank) | 13.5 | 13.2 | 14.3 |
| bank reset | 4.9 | 4.8 | 4.8 |
| mirror reset | 14.0 | 13.1 | 14.4 |
| join sample below fs/2, chopped | 8.9 | 13.2 | 9.5 |
| join sample above fs/2 | 35.4 | 35.4 | 37.3 |
| the chopper's kT/C | 7.5 | 6.0 | 8.1 |
| int2 sampling | 1.2 | 1.0 | 1.4 |
| OA1 in hold | 1.4 | 1.2 | 1.7 |

The block figures were OA1 97.4, 96.1 and 89.4 dB and OA2 65.3, 68.6 and 61.4 dB at tt, slow and fast, so int1 leaks 0.002 to 0.006% a cycle and int2 0.06 to 0.13%, and one input of OA1's pair presents 0.23 to 0.24 pF of gate. A corner's runs took 1082 to 1273 s of ngspice CPU under CI's load, most of it in the twelve rest runs. The noise row (at most 40 aF) and the project's row noise_analog (at most 33 aF) are missed at every corner. OA1's thermal noise above fs/2 is the largest share, and the loop's limit cycles, below, keep the code's rms near 72 aF whatever the analog share. The chopper turns OA1's flicker and offset: with chop_en low the same conversions give 109 to 112 aF.

The alternating fraction at slow, 0.875, is the lowest. The three held runs on that sample reverse OA1's error cleanly (straight and crossed drifts of -0.00202 and +0.00220 vref a cycle), but the toggling run drifts 2.6e-4 vref a cycle below what the nominal circuit's toggling adds, which the estimate books as unturned error. The mismatch sample also moves the chopper switches' own charge, which the runs cannot tell apart from an unturned part of OA1, so the estimate scatters by this much, and the plan's 3 aF for the flicker left is not verified (flicker_budget on the pending list).

## Limit cycles

The code rms does not fall in step with the analog noise. The same model at the corner's leakage, chop_alternating and the comparator's zero offset gives the following worst code rms over 1.0, 1.5 and 2.0 pF for a given analog noise per code (`python3 -m model.noise ... --chop ... --points row --analog-code-af N`, inputs from the CI runs above).

| Analog noise, aF per code | 15 | 20 | 25 | 30 | 35 |
|---|---|---|---|---|---|
| tt | 59.6 | 61.6 | 64.1 | 67.7 | 69.1 |
| slow | 60.1 | 61.0 | 64.0 | 68.6 | 70.2 |
| fast | 53.6 | 55.8 | 60.0 | 64.5 | 66.6 |

Even 15 aF of analog noise, below the 21 aF of kT/C that the resets alone leave, gives more than 50 aF per code. OA2's gain of 61 to 69 dB leaves int2 leaking only 0.06 to 0.13%, where the plan assumed 0.5%, and the comparator's offset, zero in the schematic, does not help at this leakage (in the same study on the unchopped inputs of the earlier version, 5 mV and 11 mV of offset gave 57.0 and 58.4 aF at fast for 20 aF of analog noise, against 55.9 aF at zero). In that study, with int2 leaking 1% the model reaches 40 aF per code only for about 20 aF of analog noise, and with 2% for about 28 aF. The noise row therefore needs a loop whose limit cycles are broken as well as a quieter OA1.

Injecting the flicker band as a random offset per conversion instead of white noise per cycle changes the code rms by less than 5%. That model study, made outside the bench at tt's leakage, split 48 aF of analog noise into 25 aF of offset per conversion and 41 aF of white noise.

## Half B's mirror

The mirror keeps its reset and join switches. A charge model of both summing-node islands (`model.noise.mirror_response`, an ideal OA1 and one packet into half A) shows why. With the mirror switched, the summing nodes' common mode settles within a few cycles and the differential state keeps 96% of the packet after 300 cycles at tt, a gain term that the loop absorbs. With the mirror left joined, island B never changes its charge, so the common-mode charge that S's reset removes from half A comes out of the differential state. int1 then leaks C_S/(2 Cint + C_S + C_mirror) a cycle, 34.2% at tt, against 0.003% from OA1's finite gain. The saving it would buy, 14 aF of mirror reset, cannot be had this way.

## Planted faults

The planted fault chopper_held (tests/faults/chopper_held.patch) ties the gate of the chopper block's latch to ground instead of the window before p1, a wiring slip that leaves the chopper in its first state. CI applies it to a copy and runs this bench at every corner against row chopper_alternating. In the CI run of commit aaf8d04 it gave chop_alternating 0 at tt, slow and fast against 0.875 to 0.994 without it, and was caught.

The earlier fault oa1_short_pair cut the length of OA1's input pair from 2 um to the kit's smallest, 0.15 um. With the unchopped OA1 it raised code_af from 98.9 to 102.2 aF to 123.1 to 144.0 aF, mostly through OA1's flicker below fs/2, which the chopper now turns. It was taken out, and a fault aimed at row noise waits on the pending list with that row (fault_noise).

## Not modelled

The noise of vcmi and of the bias currents (ideal sources in the deck), of cmfb1's refresh and of the comparator, flicker below 1 Hz, and any cycle-to-cycle correlation of the flicker noise in the conversions are left out. The figure is an estimate from .noise and kT/C, not a periodic noise analysis, because ngspice has none. OA1's .noise comes from its schematic, not from the extracted int1; only the chopper's rest runs use the drawn block.

## Record over the input range

`make model-noise` runs the same model from one corner's bench folder (NOISE_RUN, by default CI's tt folder) at five capacitances with 3000 conversions each, outside CI. From the tt folder of the CI run above it gave, in aF rms per code (model):

| Cx | 1.0 pF | 1.25 pF | 1.5 pF | 1.75 pF | 2.0 pF |
|---|---|---|---|---|---|
| analog noise | 42.3 | 43.1 | 43.8 | 44.5 | 45.3 |
| code | 75.5 | 51.6 | 74.6 | 51.7 | 75.8 |

The simple fractions 1.0, 1.5 and 2.0 pF lie 23 to 24 aF above their neighbours, which is the loop's limit cycles at work. With 3000 conversions the figure at 1.0 pF reads 75.5 aF against 73.2 aF from the bench's 1000, so the bench's figure carries about 3% of sampling spread.
