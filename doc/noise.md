# Noise bench

Noise reaches the code as charge that int1 keeps once a cycle. At the end of p1 the resets of S and of half B's mirror each leave kT/C on their islands. At the end of p2 the join switches open and each island keeps C times the voltage that OA1's noise, the switch and the plate drivers left on it. Both samples enter int1 like the input, so the code weights them with the sinc3 taps of D = 86 over the 256 counted cycles. The white weight is 0.006396 (sum of squared taps over the squared sum, 0.080 in rms). Noise that int2 adds to X1 refers back to the input through (1 - z^-1)/g1, and its weight is 1.57e-6. OA1's flicker noise acts through the same path as its offset, C_S Vos each cycle, and nothing samples it twice to cancel it.

The noise row is the code's rms over repeated conversions, so it holds quantization and rounding as the loop makes them. At 1.0, 1.5 and 2.0 pF the input is a simple fraction and the loop falls into short limit cycles, which a small analog noise breaks up into a code spread far larger than the white estimate.

## Operation

The bench `noise` is a command bench (`python3 -m benches.noise`) that lists oa1, cmfb1, oa2, cmfb2, cmp, refdrv and trimdac as its cells. At its corner it writes four block decks with the corner's header and the cells' netlist and runs them two at a time, one ngspice thread each.

| Deck | What the model takes from it |
|---|---|
| oa1_noise | the corner's capacitance of S, the bank, one array unit, the mirror and one input of OA1's pair, the charge that the join and the resets leave on the islands, and OA1's output noise in hold |
| oa1_loop | OA1's open-loop gain (gain_db), which sets int1's leak |
| oa2_loop | OA2's open-loop gain (gain_db), which sets int2's leak |
| cmp | the comparator's offset (offset_mv) and hysteresis (hyst_mv) |

The deck oa1_noise is a .noise deck of OA1 and cmfb1 with the loads of int1. Its integrate configuration (p2) holds both Cint halves, S with the pad, the sensor and its 1 kOhm, Coff, Cref, the trimdac cell, the mirror and the kit join switches at their gate levels, with the plates on refdrv cells. Its reset configuration (p1) holds the reset switches on S and the mirror and OA1 in hold with int2's sampling load. Each island's charge is the integral of the currents through both of its switches, so the figure is the charge that the island holds when its switch opens. The band below fs/2 is weighted by the exact sinc3 response, and the band above enters as white noise. Integration starts at 1 Hz, which stands for repeated conversions over about a second.

The deck weights the same band a second time for a chopped OA1 (q_p2_low_chop_code_ac). The chopper turns the charge at f into charge at fs/2 - f, so the weight is the sinc3 response at fs/2 - f, |sin(D pi f T) / (D cos(pi f T))|^6 for even D. Its main lobe lies in the 11.6 kHz below fs/2, which a linear sweep of 401 points over the last 40 kHz resolves, and the log sweep covers the rest. A gate meter drives an ac current of 100 kHz into one input of a third OA1 held at p2's bias, with the other input on vcmi and the loop open at ac, and reads the capacitance of that input's gates through the chopper switch (c_gate_pf). Every OA1 in the deck is an instance of the wrapper oa1static, which writes OA1's ports out once. OA1 in the product has no chopper, so the wrapper passes its nine ports, and a chopped OA1 would be held in its straight state there.

The model (`model.noise`) turns these figures into one share per code for each source at each capacitance. The resets count as kT/C of the corner's capacitances, because the deck's reset figure reads 8.5% below kT/C of the same capacitance at every corner, most likely from the switch model's thermal noise at zero drain voltage. OA1's share scales with the capacitance that holds it. The chopper enters through the fraction a of OA1's error charge that alternates from cycle to cycle (chop_alternating), which a chopper run's log gives and which is 0 without one. The join sample's band below fs/2 then counts as sqrt(a^2 q_chop^2 + (1 - a)^2 q_plain^2), with q_chop and q_plain the deck's chopped and plain weightings, and the band above stays white. For a above 0 each toggle adds 8 kT C_eq of white charge, C_eq being the gate capacitance in series with its summing-node island (Cint, S being apart when the chopper toggles), scaled by a, and the gates' charge 2 C_gate X1/A adds 2 C_gate / (A Cint) to int1's leak a cycle. The total, divided by the white weight, is injected as white noise per cycle into seeded repeated conversions of the loop equations (g1 = 0.25, g2 = 1, g2' = 0.5), with int1 and int2 leaking through the measured gains, the comparator's measured offset and hysteresis, and the logic's own sinc3, rounding and saturation. Each of 1.0, 1.5 and 2.0 pF gets 1000 conversions from reset, with seeds 1, 2 and 3. A failed run, a missing or garbled figure, or a comparator run that found no trip point ends the bench with a non-zero exit.

| Printed figure | Meaning |
|---|---|
| code_af | worst code rms over 1.0, 1.5 and 2.0 pF, aF (rows noise and noise_stretch) |
| worst_cx_pf | the capacitance where code_af was found |
| code_af_1p0, code_af_1p5, code_af_2p0 | code rms at each capacitance |
| analog_code_af_1p0, _1p5, _2p0 | analog noise per code injected at each capacitance |
| analog_code_af | the largest of analog_code_af_1p0, _1p5 and _2p0 |
| code_af_unchopped | code_af over the same seeds with chop_alternating at 0, as with chop_en low |
| chop_alternating | the alternating fraction of OA1's error charge that the model used, 0 without a chopper run |
| c_gate_pf | gate capacitance of one input of OA1's pair through its closed chopper switch, pF |
| chopper_code_af | the chopper's kT/C, 8 kT C_eq a toggle, at the worst capacitance |
| s_reset_code_af, trim_reset_code_af, mirror_reset_code_af | kT/C of the resets of S (without the bank), the bank and the mirror, at the worst capacitance |
| join_low_band_code_af, join_high_band_code_af | the join sample below fs/2 (mostly OA1 flicker, weighted for the chopper by chop_alternating) and above it (mostly OA1 thermal), at the worst capacitance |
| int2_sampling_code_af, oa1_hold_code_af | int2's sampling kT/C and OA1's hold noise, at the worst capacitance |
| leak1_pct, leak2_pct | int1's and int2's leak per cycle at the worst capacitance |
| oa1_gain_db, oa2_gain_db, cmp_offset_mv, cmp_hyst_mv, temperature_c | the block figures used |
| spice_cpu_s, model_cpu_s | CPU time of the four block runs and of the conversions |

OA1 is not chopped in the product (doc/failures, the note on the chopped OA1's start-up), so the bench runs with no chopper log, chop_alternating is 0, and the chopper's terms add nothing. In the trial of the chopped OA1 on its drawn int1, rest runs of that block held straight, held crossed and toggling, on one fixed mismatch sample beside the nominal circuit, gave chop_alternating 0.976 at tt, and the analog share fell from 85.1 to 42.9 aF per code (model).

`python3 -m model.noise` runs the same model from the four logs of one corner's bench folder, and from a chopper run's log given with `--chop`. The bench takes the same log with `--chop`. The model's conversions can also take a charge per cycle injected beside the input, multiplied by (-1)^n when chopped, for studies of OA1's offset and drift with the chopper. The model command can replace the comparator's offset and hysteresis or the analog noise per code, for studies, and it also prints the charge model of half B's mirror.

## Results

These are model figures from the schematic block runs `signoff sim signoff/cdc.toml noise --corner CORNER -j 1`, with OA1 as adopted for its offset (sinks W = 27 um, L = 6 um, loads L = 4 um).

| Figure, aF rms per code | tt | slow | fast |
|---|---|---|---|
| code_af | 102.2 | 101.4 | 98.9 |
| at 1.0 pF | 101.6 | 101.4 | 96.4 |
| at 1.5 pF | 100.0 | 99.8 | 98.9 |
| at 2.0 pF | 102.2 | 100.5 | 97.1 |
| analog noise at 2.0 pF | 85.1 | 84.4 | 84.4 |

| Share at the worst capacitance, aF per code | tt (2.0 pF) | slow (1.0 pF) | fast (1.5 pF) |
|---|---|---|---|
| S reset (without the bank) | 14.6 | 12.2 | 15.0 |
| bank reset | 4.9 | 4.8 | 4.8 |
| mirror reset | 14.0 | 13.1 | 14.4 |
| join sample below fs/2 | 71.4 | 66.7 | 67.2 |
| join sample above fs/2 | 41.2 | 37.6 | 39.9 |
| int2 sampling | 1.2 | 1.0 | 1.4 |
| OA1 in hold | 1.2 | 1.2 | 1.4 |

The block figures were OA1 93.8, 94.0 and 87.5 dB and OA2 65.3, 68.6 and 61.4 dB at tt, slow and fast, so int1 leaks 0.003 to 0.007% a cycle and int2 0.06 to 0.13%. The comparator's schematic offset and hysteresis are zero at every corner (below 1e-9 mV). A corner costs 75 to 110 s of ngspice CPU and about 60 s of wall time, and the conversions 0.1 s. The noise row (at most 40 aF) and the stretch row (15 aF) are missed at every corner.

A device summary of the p2 .noise at tt (the same deck with ngspice's per-device contributions, run outside the bench) puts 76% of the band below fs/2 in the flicker noise of OA1's folded-cascode sinks (W = 27 um, L = 6 um, 22.5 uA each), 8% in the nfet cascodes above them and 9% in the input pair. Above fs/2 the sinks give 37%, the output sinks 21%, the input pair 10% and the nulling resistors 7%.

## Limit cycles

The code rms does not fall in step with the analog noise. The same model at the corner's leakage and the comparator's zero offset gives the following worst code rms over 1.0, 1.5 and 2.0 pF for a given analog noise per code (`python3 -m model.noise ... --points row --analog-code-af N`, inputs from the runs above).

| Analog noise, aF per code | 15 | 20 | 25 | 30 | 35 |
|---|---|---|---|---|---|
| tt | 57.9 | 61.1 | 63.9 | 66.4 | 72.9 |
| slow | 58.7 | 61.1 | 63.7 | 69.6 | 72.3 |
| fast | 53.3 | 55.9 | 59.6 | 64.4 | 66.8 |

Even 15 aF of analog noise, below the 21 aF of kT/C that the resets alone leave, gives more than 50 aF per code. OA2's gain of 61 to 69 dB leaves int2 leaking only 0.06 to 0.13%, where the plan assumed 0.5%, and the comparator's offset, zero in the schematic, does not help at this leakage (5 mV and 11 mV of offset give 57.0 and 58.4 aF at fast for 20 aF of analog noise, against 55.9 aF at zero). With int2 leaking 1% the model reaches 40 aF per code only for about 20 aF of analog noise, and with 2% for about 28 aF. The noise row therefore needs a loop whose limit cycles are broken as well as a quieter OA1.

Injecting the flicker band as a random offset per conversion instead of white noise per cycle changes the code rms by less than 5%. That model study, made outside the bench at tt's leakage, split 48 aF of analog noise into 25 aF of offset per conversion and 41 aF of white noise.

## Half B's mirror

The mirror keeps its reset and join switches. A charge model of both summing-node islands (`model.noise.mirror_response`, an ideal OA1 and one packet into half A) shows why. With the mirror switched, the summing nodes' common mode settles within a few cycles and the differential state keeps 96% of the packet after 300 cycles at tt, a gain term that the loop absorbs. With the mirror left joined, island B never changes its charge, so the common-mode charge that S's reset removes from half A comes out of the differential state. int1 then leaks C_S/(2 Cint + C_S + C_mirror) a cycle, 34.2% at tt, against 0.003% from OA1's finite gain. The saving it would buy, 14 aF of mirror reset, cannot be had this way.

## Model fault

The planted fault oa1_short_pair cuts the length of OA1's input pair from 2 um to the kit's smallest, 0.15 um, at the same width. Applied to a copy and run through this bench and oa1_loop on the schematic, it moves the figures as follows.

| Figure | tt | slow | fast |
|---|---|---|---|
| code_af without the fault, aF | 102.2 | 101.4 | 98.9 |
| code_af with the fault, aF | 131.8 | 123.1 | 144.0 |
| join sample below fs/2 with the fault, aF | 109.5 | 102.2 | 123.1 |
| oa1_pm without the fault, deg | 75.8 | 65.1 | 66.9 |
| oa1_pm with the fault, deg | 90.5 | 62.4 | 83.3 |

The fault raises code_af by 21 to 46% and leaves oa1_pm above 55 degrees. It has no [[fault]] entry, because the noise row it would be aimed at is not met without it.

## Not modelled

The noise of vcmi and of the bias currents (ideal sources in the deck), of cmfb1's refresh and of the comparator, flicker below 1 Hz, and any cycle-to-cycle correlation of the flicker noise in the conversions are left out. The figure is an estimate from .noise and kT/C, not a periodic noise analysis, because ngspice has none. OA1 is the schematic, not the extracted int1.

## Record over the input range

`make model-noise` runs the same model from one corner's bench folder (NOISE_RUN, by default CI's tt folder) at five capacitances with 3000 conversions each, outside CI. From the tt run above (`make model-noise NOISE_RUN=build/work/noise_tt/spec/noise/tt`) it gave, in aF rms per code (model):

| Cx | 1.0 pF | 1.25 pF | 1.5 pF | 1.75 pF | 2.0 pF |
|---|---|---|---|---|---|
| analog noise | 78.9 | 80.4 | 82.0 | 83.5 | 85.1 |
| code | 99.9 | 85.0 | 97.0 | 84.9 | 104.4 |

The simple fractions 1.0, 1.5 and 2.0 pF lie 12 to 20 aF above their neighbours, which is the loop's limit cycles at work. With 3000 conversions the figure at 2.0 pF reads 104.4 aF against 102.2 aF from the bench's 1000, so the bench's figure carries about 2% of sampling spread.
