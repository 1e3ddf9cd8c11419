# Model of errors

The model (model/loop.py) follows the first stage cycle by cycle as charge on int1's two summing-node islands, X2 on int2, and the comparator's decision. Its parameters come from short block runs at the same corner and from the capacitances of the drawn int1. The model bench (benches/model.py, row model_agree) runs those block runs, runs the transistors' corrected mean at 1.0, 1.5 and 2.0 pF, and compares the two. The records too long for CI (the code over the whole input range, and the offset and gain before trim at every corner) come from the model alone.

## Equations

Voltages are taken from their reset levels: the summing nodes and S from vcmi, the outputs from vocm. X1 = Vd / vref, where Vd is int1's differential output, and X2 likewise for int2. Island A is half A's summing node with its Cint, and island B is half B's. Each holds the charge q = Cint (v_sum - v_out) + C_sum v_sum. Cycle n runs as follows.

1. At the rise of p1 the comparator gives b_n = 1 when vref X2 - V_cmp + h v_(n-1) > 0, and v_n = 2 b_n - 1. V_cmp is its offset and h its hysteresis.
2. In p1 the plates move to their p1 levels (drive 0, offset vref, reference vref b_n). Each keeps exp(-T / tau_plate) of its step, where T = 480 ns is the phase and tau_plate = t_plate / ln(10^4). S and the mirror are reset through R_s and keep exp(-T / (R_s C)) of their last level.
3. int1 holds. OA1 sets v_suma - v_sumb = Vd / A1 + Vos1, so Vd = (qA - qB - Vos1 (Cint + C_sum)) / (Cint + (Cint + C_sum) / A1). The output moves toward this value with tau = 1 / (2 pi f_u1) and slew rate SR, slewing first where the step exceeds SR tau. int2 samples X1.
4. In p2 the plates step to their p2 levels (drive vref, offset 0, reference vref (1 - b_n)). Their packet is dQ = Cx dV_drive + Coff dV_offset + Cref dV_reference + q_rest, which is vref (Cx - Coff - v_n Cref) + q_rest once the plates settle. S joins island A and the mirror joins island B: QA = qA + C_S v_S + dQ and QB = qB + C_M v_M, where C_S = C_sense + C_pad + Cx.
5. The settled Vd solves both islands' charge with OA1's relation of step 3. The output reaches it less the settling error with f_u2 and SR. S and the mirror then leave at the level that the islands' charge gives them, so C_S v_suma and C_M v_sumb are taken from the islands and lost at their next reset.
6. int2 integrates: X2 = (1 - l2) X2 + g2 X1 - g2' v_n, with g2 = 1, g2' = 0.5 and l2 = (Cs2 + Cref2) / (Cint2 A2) for Cint2 = Cs2 = 0.5 pF and Cref2 = 0.25 pF.

Because S and the mirror are not equal, part of each packet is lost through the common mode of the two islands (step 5). The common mode returns to zero within a few cycles, so the long-run mean keeps (Cx - Coff) / Cref, but g1 falls as Cx grows (0.237 to 0.247 at tt in the model, 0.239 to 0.249 on the transistors) and a short window keeps part of the packets as common mode.

The corrected mean over N counted cycles is mean(v) + (X1_N - X1_0) / (g1 N). The model bench fits g1 to the steps of X1 against v exactly as the transistor measurement does. The records use the model's own g1 = Cref / Cint over 1024 cycles, where the correction is small. The code is the logic's sinc3 (model/logic.py) over the 256 counted cycles from reset.

## Parameters

Each model bench run writes its parameters to model_parameters.txt in its run folder, one "name = number" line each, and prints the same lines. A file that lacks a name, repeats one, holds an unknown name, or gives a value that is not a finite number in range is refused.

| Parameter | Symbol | Source | tt | slow | fast |
|---|---|---|---|---|---|
| cref_pf | Cref | benches/model_caps.sp, reference plate to S | 1.0012 | 1.1244 | 0.8855 |
| coff_pf | Coff | benches/model_caps.sp, offset plate to S | 1.5007 | 1.6855 | 1.3271 |
| cint_pf | Cint | benches/model_caps.sp, half A's Cint | 4.009 | 4.502 | 3.546 |
| c_sense_pf | C_sense | benches/model_caps.sp, S's common-mode capacitance without pad and sensor | 3.334 | 3.809 | 2.901 |
| c_mirror_pf | C_M | benches/model_caps.sp, half B's mirror | 6.077 | 6.816 | 5.382 |
| c_summing_pf | C_sum | benches/model_caps.sp, a summing node besides Cint | 0.232 | 0.262 | 0.230 |
| offset_lsb_ff, gain_lsb_ff | | benches/trim_units.sp | 8.0, 16.0 | 9.79, 19.58 | 6.46, 12.92 |
| oa1_gain_db | A1 | benches/oa1_loop.sp | 93.8 | 94.0 | 87.5 |
| oa1_ugf_p1_mhz, oa1_ugf_p2_mhz | f_u1, f_u2 | benches/oa1_loop.sp, loop gain in hold and integrate | 7.06, 2.61 | 12.64, 3.33 | 5.34, 2.34 |
| oa1_slew_v_per_us | SR | benches/oa1_loop.sp, differential | 4.11 | 4.21 | 4.17 |
| oa2_gain_db | A2 | benches/oa2_loop.sp | 65.3 | 68.6 | 61.4 |
| r_s_ohm | R_s | benches/switch_ron.sp, S switch at vcmi | 267 | 297 | 252 |
| t_plate_ns | t_plate | benches/switch_ron.sp, slower plate edge to 0.01% | 35.6 | 47.3 | 32.8 |
| cmp_offset_mv, cmp_hyst_mv | V_cmp, h | benches/cmp.sp with ramps of +-10 mV | 0, 0 | 0, 0 | 0, 0 |
| charge_at_rest_fc | q_rest | benches/model_rest.sp | 0.927 | 0.874 | 0.987 |
| vref_v | vref | the corner | 0.9 | 0.9 | 0.9 |

model_caps is an .ac run at 100 kHz of the extracted int1 and the trimdac with both codes at zero, reset held, S held at vcmi by a source, and each plate or node driven in turn. Its Cref and Coff are the capacitance from each plate to S, MIM and wiring together: 44 fF and 65 fF above the kit's MIM value at every corner. Capacitance from a plate to a summing node is left out on purpose, because a plate returns to its level every cycle and such charge does not build up. C_sense and C_M are taken with S, the mirror and both summing nodes moving together, so the coupling between them drops out as it does for the islands' common mode. model_rest clocks the extracted int1 through the noc cell with its plates at rest and Cx = 1.5 pF for 16 cycles after reset, and q_rest = Cint vref times the drift of X1 a cycle, fitted past the first 6 cycles. It holds the charge that the switches inject and feed through, and OA1's offset, none of which the model has separately. The comparator's offset and hysteresis are zero on the schematic at every corner (below 1e-11 mV). The model bench leaves Vos1 at zero and has no noise. OA1's offset from mismatch is covered by row mean_mismatch, and the noise by the noise bench.

## Agreement with the transistors

The bench runs 32 counted cycles from reset at each point (the deck of the trim bench's calibration, both trim codes at zero), two side by side, and takes the corrected mean with g1 fitted to each run. The model runs the same 32 cycles. agree_pct_fs is the worst |model - transistors| over the three points in % of full scale, against the limit of 1%.

| Corner | Cx | Transistors | Model | Difference, % FS | g1 transistors | g1 model |
|---|---|---|---|---|---|---|
| tt | 1.0 pF | -0.49683 | -0.49882 | 0.199 | 0.2486 | 0.2471 |
| tt | 1.5 pF | 0.00163 | -0.00005 | 0.168 | 0.2439 | 0.2421 |
| tt | 2.0 pF | 0.50099 | 0.49881 | 0.219 | 0.2391 | 0.2367 |
| slow | 1.0 pF | -0.60743 | -0.60878 | 0.136 | 0.2511 | 0.2498 |
| slow | 1.5 pF | -0.16309 | -0.16397 | 0.089 | 0.2462 | 0.2451 |
| slow | 2.0 pF | 0.28021 | 0.27919 | 0.102 | 0.2424 | 0.2414 |
| fast | 1.0 pF | -0.36505 | -0.36755 | 0.250 | 0.2459 | 0.2438 |
| fast | 1.5 pF | 0.19968 | 0.19556 | 0.412 | 0.2402 | 0.2391 |
| fast | 2.0 pF | 0.76308 | 0.75741 | 0.567 | 0.2342 | 0.2321 |

| Corner | agree_pct_fs | Block runs, CPU s | Transistor runs, CPU s | Bench, CPU s | Wall time |
|---|---|---|---|---|---|
| tt | 0.219 | 61.5 | 281.2 | 342.8 | 4 min 8 s |
| slow | 0.136 | 60.3 | 280.9 | 341.2 | 3 min 54 s |
| fast | 0.567 | 58.2 | 228.2 | 286.5 | 3 min 27 s |

These figures come from `signoff sim signoff/cdc.toml model --corner CORNER --out build/work/model_CORNER -j 1`, with int1 simulated from its extracted layout (capacitance only, fingers joined) and every other block from its schematic. The machine was shared with other runs, so the CPU times are high by up to a fifth. Row model_agree is met at every corner.

The transistors read higher than the model at every point, by 0.1 to 0.2% of full scale at tt and slow and by 0.25 to 0.57% at fast, and their fitted g1 is 0.4 to 1% above the model's. At fast and 2.0 pF, with the transistors' own bits forced on the model, the transistors' step of X1 is 1.2% larger than the model's in each cycle with the largest packet (v = -1), and the difference decays over the following cycles. That points to a common-mode loss about a sixth smaller in the circuit than the measured C_sense - C_M gives. The model does not explain it yet.

## Records

The records run outside CI from a model bench run folder or a parameter file for each corner:

    make model-records MODEL_TT=build/work/model_tt MODEL_SLOW=build/work/model_slow MODEL_FAST=build/work/model_fast

MODEL_RUNS sets all three at once and defaults to build/signoff/cdc, where CI's run of the model bench leaves its folders. `make model-linearity` writes build/model/linearity_tt.txt and `make model-offset-gain` writes build/model/offset_gain.txt. Both stop with an error on a missing or garbled parameter file. Both take about a second.

The linearity record converts 101 sensor capacitances from 1.0 to 2.0 pF at tt (parameters of the tt run above) with the logic's sinc3 and compares each code with the best straight line through all of them.

| Figure (model, tt) | Value |
|---|---|
| Largest distance from the best line | 3.0 LSB (0.0092% of full scale) |
| Largest distance from 32768 (Cx - 1.5 pF) / 1 pF | 33 LSB |
| Gain error of the best line | -0.126% |
| Offset of the best line at 1.5 pF | 0.035% of full scale |

The distance from the line is the quantization that the sinc3 leaves after 256 cycles of a second-order loop, not a bend of the transfer.

The offset and gain record takes the line through corrected means of 1024 cycles at 1.25 and 1.75 pF, as the trim bench does with its short transistor runs, before any trim.

| Corner | Offset at 1.5 pF, % FS (model) | Gain error, % (model) | Code at 1.0 / 1.5 / 2.0 pF (model) |
|---|---|---|---|
| tt | 0.035 | -0.139 | -16351 / 12 / 16374 |
| slow | -16.41 | -11.07 | -19950 / -5381 / 9191 |
| fast | 19.65 | 12.91 | -12064 / 6438 / 24941 |

The trim bench in the CI run of the README's results gives an offset of -16.25 to 19.84% and a gain error of -11.06 to 12.55% over the corners on the transistors, 0.217% and -0.204% at tt.

## Planted fault

The fault bank_plates_on_level (tests/faults/bank_plates_on_level.patch) joins the plates of the offset bank's bit-2 units, four units of 8 fF, to the bank's offset level instead of their own driver, a wiring slip in xschem/trimdac.sch. The four units then move with the offset plate in every cycle whatever the code. The model bench's capacitance run holds the bank's logic still, so the model keeps an idle bank, while the transistors' mean falls by about 3% of full scale. In a copy with the patch, `signoff sim signoff/cdc.toml model --corner tt` gave agree_pct_fs = 2.99 against the limit of 1 (transistors at 1.0 pF -0.52862, model -0.49882), and CI runs the row with the fault at every corner.
