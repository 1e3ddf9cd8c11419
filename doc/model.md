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
| cref_pf | Cref | benches/model_caps.sp, reference plate to S | 1.0003 | 1.1235 | 0.8845 |
| coff_pf | Coff | benches/model_caps.sp, offset plate to S | 1.5017 | 1.6865 | 1.3281 |
| cint_pf | Cint | benches/model_caps.sp, half A's Cint | 4.009 | 4.502 | 3.546 |
| c_sense_pf | C_sense | benches/model_caps.sp, S's common-mode capacitance without pad and sensor | 3.398 | 3.873 | 2.965 |
| c_mirror_pf | C_M | benches/model_caps.sp, half B's mirror | 6.147 | 6.887 | 5.452 |
| c_summing_pf | C_sum | benches/model_caps.sp, a summing node besides Cint | 0.191 | 0.196 | 0.190 |
| offset_lsb_ff, gain_lsb_ff | | benches/trim_units.sp | 8.0, 16.0 | 9.79, 19.58 | 6.46, 12.92 |
| oa1_gain_db | A1 | benches/oa1_loop.sp | 97.4 | 96.1 | 89.4 |
| oa1_ugf_p1_mhz, oa1_ugf_p2_mhz | f_u1, f_u2 | benches/oa1_loop.sp, loop gain in hold and integrate | 8.91, 2.80 | 16.40, 3.33 | 7.31, 2.65 |
| oa1_slew_v_per_us | SR | benches/oa1_loop.sp, differential | 4.53 | 4.41 | 4.77 |
| oa2_gain_db | A2 | benches/oa2_loop.sp | 65.3 | 68.6 | 61.4 |
| r_s_ohm | R_s | benches/switch_ron.sp, S switch at vcmi | 267 | 297 | 252 |
| t_plate_ns | t_plate | benches/switch_ron.sp, slower plate edge to 0.01% | 35.6 | 47.3 | 32.8 |
| cmp_offset_mv, cmp_hyst_mv | V_cmp, h | benches/cmp.sp with ramps of +-10 mV | 0, 0 | 0, 0 | 0, 0 |
| charge_at_rest_fc | q_rest | benches/model_rest.sp | 0.065 | 0.040 | 0.091 |
| vref_v | vref | the corner | 0.9 | 0.9 | 0.9 |

model_caps is an .ac run at 100 kHz of the extracted int1 and the trimdac with both codes at zero, reset held, S held at vcmi by a source, and each plate or node driven in turn. Its Cref and Coff are the capacitance from each plate to S, MIM and wiring together: 44 fF and 65 fF above the kit's MIM value at every corner. Capacitance from a plate to a summing node is left out on purpose, because a plate returns to its level every cycle and such charge does not build up. C_sense and C_M are taken with S, the mirror and both summing nodes moving together, so the coupling between them drops out as it does for the islands' common mode. model_rest clocks the extracted int1 through the noc cell with its plates at rest and Cx = 1.5 pF for 16 cycles after reset, and q_rest = Cint vref times the drift of X1 a cycle, fitted past the first 6 cycles. It holds the charge that the switches inject and feed through, and OA1's offset, none of which the model has separately. The comparator's offset and hysteresis are zero on the schematic at every corner (below 1e-11 mV). The model bench leaves Vos1 at zero and has no noise. OA1's offset from mismatch is covered by row mean_mismatch, and the noise by the noise bench.

## Agreement with the transistors

The bench runs 32 counted cycles from reset at each point (the deck of the trim bench's calibration, both trim codes at zero), two side by side, and takes the corrected mean with g1 fitted to each run. The model runs the same 32 cycles. agree_pct_fs is the worst |model - transistors| over the three points in % of full scale, against the limit of 1%.

| Corner | Cx | Transistors | Model | Difference, % FS | g1 transistors | g1 model |
|---|---|---|---|---|---|---|
| tt | 1.0 pF | -0.49856 | -0.50113 | 0.256 | 0.2473 | 0.2470 |
| tt | 1.5 pF | 0.00010 | -0.00118 | 0.128 | 0.2425 | 0.2420 |
| tt | 2.0 pF | 0.49983 | 0.49695 | 0.288 | 0.2373 | 0.2370 |
| slow | 1.0 pF | -0.60923 | -0.61099 | 0.176 | 0.2501 | 0.2497 |
| slow | 1.5 pF | -0.16421 | -0.16571 | 0.150 | 0.2453 | 0.2452 |
| slow | 2.0 pF | 0.27944 | 0.27881 | 0.063 | 0.2416 | 0.2409 |
| fast | 1.0 pF | -0.36707 | -0.37033 | 0.327 | 0.2429 | 0.2436 |
| fast | 1.5 pF | 0.19696 | 0.19319 | 0.378 | 0.2388 | 0.2386 |
| fast | 2.0 pF | 0.76014 | 0.75613 | 0.401 | 0.2326 | 0.2321 |

| Corner | agree_pct_fs | Block runs, CPU s | Transistor runs, CPU s | Bench, CPU s |
|---|---|---|---|---|
| tt | 0.288 | 37.7 | 167.3 | 205.0 |
| slow | 0.176 | 38.9 | 171.6 | 210.5 |
| fast | 0.401 | 38.8 | 161.2 | 200.1 |

These figures come from the model bench in the CI run that the README names, with int1 simulated from its extracted layout (capacitance only, fingers joined) and every other block from its schematic, OA1 chopped, and the chopper held straight in the rest run. The CPU times were taken under CI's full load. Row model_agree is met at every corner.

The transistors read higher than the model at every point, by 0.06 to 0.29% of full scale at tt and slow and by 0.33 to 0.40% at fast, and their fitted g1 lies within 0.3% of the model's. An earlier run at fast and 2.0 pF, with the transistors' own bits forced on the model, showed the transistors' step of X1 1.2% larger than the model's in each cycle with the largest packet (v = -1), decaying over the following cycles, which points to a common-mode loss about a sixth smaller in the circuit than the measured C_sense - C_M gives. The model does not explain it yet.

## OA1 in p2

The model bench also reads, from the same 32-cycle transistor runs, the largest step of the summing nodes' differential level in p2 against its level late in p1 (sum_step_max_mv) and X1's steepest differential slope in p2 between neighbouring points of the 20 ns wave (x1_slope_max_v_per_us), and divides the slope by oa1_loop's slew figure (x1_slope_of_slew).

| Corner | sum_step_max_mv | x1_slope_max_v_per_us | oa1_slew_v_per_us | x1_slope_of_slew |
|---|---|---|---|---|
| tt | 160.6 | 7.35 | 4.53 | 1.62 |
| slow | 313.0 | 15.97 | 4.41 | 3.63 |
| fast | 155.7 | 7.44 | 4.77 | 1.56 |

The summing nodes step by 156 to 313 mV when S joins, and X1's steepest slope is 1.6 to 3.6 times the slew figure, most at slow. Over a 20 ns step of the wave the slope may also hold the part of the summing nodes' step that reaches X1 through Cint before OA1 answers. That part was not separated, so these figures do not show whether OA1 slews, and the check that OA1 stays out of slew in p2 at slow remains open (oa1_slew on the pending list).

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

The trim bench in the CI run of the README's results gives an offset of -16.44 to 19.74% and a gain error of -11.16 to 12.51% over the corners on the transistors, 0.071% and -0.073% at tt.

## Planted fault

The fault bank_plates_on_level (tests/faults/bank_plates_on_level.patch) joins the plates of the offset bank's bit-2 units, four units of 8 fF, to the bank's offset level instead of their own driver, a wiring slip in xschem/trimdac.sch. The four units then move with the offset plate in every cycle whatever the code. The model bench's capacitance run holds the bank's logic still, so the model keeps an idle bank, while the transistors' mean falls by about 3% of full scale. In a copy with the patch, `signoff sim signoff/cdc.toml model --corner tt` gave agree_pct_fs = 2.99 against the limit of 1 (transistors at 1.0 pF -0.52862, model -0.49882), and CI runs the row with the fault at every corner.
