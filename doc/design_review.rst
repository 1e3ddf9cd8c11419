Design review
=============

The architecture was reviewed before design by reading it against the specification
and working concrete cases through it. Each finding below holds a failing case, its
severity, the fix taken into the architecture or the reason for none, and the bench or
run that covers it. Findings R1 to R12 came from that review. Q1 came from a second
reading of the architecture, and its arithmetic was checked here. M1 came from the
noise estimate made before int1 was drawn, and M2 from the mismatch runs on the drawn
block. W1 came from start-up runs with enable raised at another phase of the clock. A
finding whose covering bench is not built yet, or whose row is not met, says so and
stands on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - DAC1's plate stepped from vref(1 - b) to vref b, the same direction as the
       sensor's plate, so b = 1 added 0.9 pC to half A and the loop ran away (or
       read -0.5 for +0.5 with the comparator flipped).
     - Cref steps from vref b in p1 to vref (1 - b) in p2 (an xnor of b and p2
       drives its plate). Half A is OA1's inp with its Cint to outn, b = 1 when
       X2 > 0, and b = 1 lowers X1 and X2. int2's half A samples int1's outn so
       that it adds g2 X1.
     - mean128 at 1.0 and 2.0 pF: the sign of the mean (rows mean_typ and
       mean_mismatch).
   * - R2
     - high
     - Noise budgeted at 27 C and 1.5 pF. At fast with 2.0 pF and the trim banks
       on S, kT/C is 31 aF and the total 41 aF.
     - Budget at fast, 2.0 pF, with the banks: 38 aF. The 15 aF stretch is not
       planned.
     - noise bench at tt, slow and fast (row noise), worst of 1.0, 1.5 and
       2.0 pF with the trim banks on S. The row is missed at every corner and
       stands on the pending list (doc/failures/noise.md).
   * - R3
     - medium
     - OA1's offset moves C_S Vos each cycle. With 7 pF on S, 3 sigma of 0.5 mV
       is 1.2% of full scale and the tt error sum reached 2.2%.
     - Input pair sized for 0.35 mV sigma, 0.8% of full scale at 3 sigma.
     - mean128 with 4 fixed mismatch seeds (row mean_mismatch), met on the
       drawn block after the fix of finding M2.
   * - R4
     - high
     - An lvt input pair needs about 950 um2 a device for 0.5 mV, and its gate
       capacitance drops the p2 feedback factor below what OA1's bandwidth was
       sized for.
     - pfet_01v8 pair of about 500 um2, vcmi at 0.25 V, gate capacitance counted
       in the feedback factors, settling budgeted at slow.
     - oa1_loop in both phases at every corner (row oa1_pm), mean128.
   * - R5
     - medium
     - The phase margin is worst in p1 (higher feedback factor, int2's sampling
       load), but OA1 was specified in p2.
     - OA1 is compensated in the p1 configuration. oa1_pm takes the worse phase.
     - oa1_loop prints both phases and their minimum at every corner (row
       oa1_pm), and the planted fault oa1_small_miller.
   * - R6
     - high
     - A model fed only OA1, switch and comparator figures predicts 0.5 at slow
       and fast, where the untrimmed mean moves with the MIM capacitance.
     - The model bench also takes the corner's capacitor values from a short run.
     - model bench at tt, slow and fast (row model_agree). It takes the
       capacitances from plate to S of the extracted int1 at the corner in a
       short .ac run (benches/model_caps.sp).
   * - R7
     - medium
     - In the loop benches the summing nodes, S and the CMFB node see only
       capacitors and open switches, so .op is singular or arbitrary.
     - Bench-only 1 GOhm paths to each node's level, the operating point checked
       against a transient, a loop probe that keeps each phase's loading.
     - oa1_loop and oa2_loop print op_dev_mv, the largest gap between the .op
       and the transient.
   * - R8
     - high
     - At slow neither standard device conducts at vocm, and a standard PMOS
       pulling a plate to vref has 0.9 V of gate drive against a threshold near
       1 V.
     - Switches chosen for their level at slow: nfet_01v8 near vcmi, lvt NMOS at
       vocm, lvt PMOS with its well on vref for every plate pulled to vref.
     - switch_ron at every corner (rows switch_s, switch_vocm, plate_settle_up
       and plate_settle_down), startup and trim at slow.
   * - R9
     - high
     - Shorting Cint for reset puts the summing nodes at vocm, where the input
       pair's tail has no headroom at slow, and X1 is undefined when counting
       starts.
     - Reset holds the summing nodes at vcmi. The outputs are shorted together
       rather than clamped to vocm (see the note on the reset clamp in
       doc/failures), so Cint holds vocm - vcmi at X1 = 0.
     - startup at every corner (row startup).
   * - R10
     - medium
     - At cap low the offset bank's units shrink by 19%, leaving 6 fF of range.
     - Offset bank sign and 6 bits (0.5 pF either way), gain bank sign and 4
       bits (0.24 pF either way).
     - trim at tt, slow and fast (row mean_corners), which prints both codes
       and says when one saturates. The pytest cases of the code computation
       cover each bank's limit at cap low and cap high.
   * - R11
     - low
     - An all-ones bitstream gives 32768, which wraps to -32768.
     - The code saturates at -32768 and 32767.
     - Saturation is in the logic (rtl/cdc_logic.sv). The logic bench replays
       the model's cases ones and zeros among others (row logic_bench), and the
       planted fault logic_wrap, which lets the code wrap, must fail that row.
   * - R12
     - medium
     - About 61 runs of 128 cycles before faults, and a search-based trim, exceed
       the CI time.
     - The trim is computed from two pairs run side by side and searches nothing.
       Circuit faults aim at short benches.
     - The measured CPU time of one 128-cycle run and the wall time of the whole
       CI, in the README.
   * - Q1
     - medium
     - The noise budget leaves out quantization noise. With NTF (1 - z^-1)^2 and
       sinc3 at D = 86, a quantizer error of variance 1/3 gives 2/86^5 of full
       scale squared at the output (21 aF), and rounding to 30.5 aF steps adds
       9 aF, so the code's noise is 44 aF where a bench counting only OA1 and
       kT/C prints 38 aF.
     - The noise figure must include quantization and rounding noise from
       repeated model conversions with the analog noise injected, and the analog
       budget must come down to about 32 aF (for example by counting p2 switch
       noise only within OA1's closed-loop bandwidth).
     - noise bench (rows noise and noise_stretch), whose figure is the code's
       rms over seeded model conversions with the analog noise injected, so it
       holds quantization and rounding (doc/noise.md). The row is missed at
       every corner and stands on the pending list. The estimate made before
       drawing int1 (oa1_noise at every corner) found the analog share far
       above the plan: 184 aF per code at fast and 2.0 pF, 73% of its low band
       from the flicker noise of OA1's folded-cascode sinks, which enters each
       cycle as C_S times OA1's input noise, as an offset does. The seeded
       conversions then give 174 to 190 aF over 1.0 to 2.0 pF. The kT/C of the
       join switches is far below the plan's second sample, and the resets alone
       give 22 aF. Half B's mirror keeps its switches (see the mirror case
       below). The best design found, larger low-gm sinks, twice the input-pair
       current, a narrower p2 bandwidth and bank units off S, reaches about
       50 aF per code at 2.0 pF by the same estimate, so the row stays open.
       With OA1's larger sinks adopted for finding M2 the same estimate
       gives 85 aF analog at 2.0 pF and 83 to 104 aF per code at every
       corner.
   * - M1
     - high
     - Half B's mirror left joined to its summing node would remove its kT/C
       (14 aF per code). All signal charge still enters half A, and S's reset
       to vcmi returns the summing nodes' common mode on half A alone, so that
       correction becomes differential.
     - The mirror keeps its reset and join switches. A charge model of both
       summing-node islands gives a leak of C_S/(2 Cint + C_S + C_mirror) a
       cycle with the mirror joined, 33 to 36% over the corners, against 0.02%
       from OA1's finite gain.
     - model/noise.py (its mirror model and tests), doc/noise.md.
   * - M2
     - high
     - R3 budgeted OA1's offset from its input pair alone. The kit's mismatch
       coefficients give each lvt pfet load of the first stage (10 um2) about
       3.4 mV and each nfet sink (18 um2) about 0.8 mV, so OA1's offset sigma
       is near 2 mV, 1.6% of full scale, and mean128 on the extracted int1
       reads up to 5.3% in its fixed-seed samples.
     - Loads at L = 4 um, sinks at W = 27 um, L = 6 um with their mirror
       references at L = 6 um, smaller output devices and 3.1 pF Miller
       capacitors, for an offset sigma near 0.9 mV by the kit's coefficients.
       The plan's 400 ns settling at slow is given up, since settling scales
       input and reference alike (the note on OA1's offset in doc/failures
       has the three attempts).
     - mean128 with 4 fixed mismatch seeds on the extracted int1 (row
       mean_mismatch), int1_loop and oa1_loop (rows int1_pm, oa1_pm).
   * - W1
     - high
     - Enable raised just after a clock edge, as a timer raises it, woke the
       analog part a period late (4.595 us at slow).
     - en_a and rst_i follow enable, and the plates rest through reset.
     - Row startup_timer.

A third reading covered the first circuit's netlists and waveforms at tt and slow,
the revised plan and its budgets, and worked the noise cases by seeded repeated
conversions of the loop equations. Its findings S1 to S6 follow, with the fix
taken and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - The noise row is the code's rms over repeated conversions. At 1.0, 1.5
       and 2.0 pF the input is a simple fraction and the loop falls into short
       limit cycles, so 20 aF of analog noise gives 27 to 37 aF of code noise
       even with int1 leaking 0.05%, int2 0.5% and an 11 mV comparator offset.
     - The analog share is set from a .noise estimate before int1 is drawn, and
       the noise figure comes from seeded model conversions with the circuit's
       own leakage and offset.
     - noise bench at tt, slow and fast (row noise). With the circuit's own
       leakage (int2 0.06 to 0.13%) and a comparator offset of zero, the model
       gives more than 50 aF per code even for 15 aF of analog noise, so the
       row is missed and stands on the pending list with three recorded
       attempts (doc/failures/noise.md).
   * - S2
     - high
     - The trim read its unit values from the netlist, which holds drawn sizes
       only. A 1.85 um bank unit moves about 20% over the corners, an array
       unit 12%, which leaves 4.5 to 5.1% of full scale after the trim at fast
       and slow.
     - Cref, Coff and each bank unit are measured at the corner in a short run,
       and the codes are computed from those values.
     - trim at tt, slow and fast (row mean_corners), the pytest cases of the
       code computation at cap low and cap high, and the model bench, which
       takes the same capacitances at the corner (row model_agree).
   * - S3
     - medium
     - OA1's output common mode was 130 mV from its final level when reset was
       released at slow, because the dynamic common-mode loop starts empty.
     - The startup figure counts each integrator's output common mode through
       the first cycle after the release. cmfb1 and cmfb2 are preset during
       reset, and vocm is held by a stiffer stack (doc/failures, the note on
       the common-mode start). cmfb1's preset switches are scaled with its
       preset capacitors, so that the common mode does not step at the
       release (the note on the release of reset).
     - startup at tt, slow and fast (row startup), and at the six crossings
       of signoff/crossings.toml.
   * - S4
     - medium
     - A loop probe at the Cint pins of the drawn int1 cannot reach its
       common-mode loop, so that loop's margin on the extracted netlist is
       never shown.
     - int1 brings out the Cint bottom plates (returna, returnb), cmfb1's
       output (cmfb_out) and OA1's common-mode input (cmfb_in), joined one
       level up.
     - int1_loop on the extracted int1 at every corner (row int1_pm and the
       common-mode margin), and oa1_loop and oa2_loop on the schematics (rows
       oa1_cm_pm and oa2_cm_pm).
   * - S5
     - medium
     - One 128-cycle run cost 508 s of CPU on an idle core and about 1081 s
       with eight side by side, so the runs left would take about 50 minutes of
       CI.
     - xtrtol = 7 with KLU in the transient benches, short calibration runs for
       the trim, and trimmed conversions whose first 128 counted cycles give
       the trimmed mean.
     - The comparison against a tight reference and the table of run costs in
       the README, and the CI time it records.
   * - S6
     - low
     - A planted fault that shrinks a switch below the kit's smallest model
       width makes ngspice stop, and a crash is no catch.
     - Faults keep every device at a modelled size, and the model fault aims at
       the noise row.
     - The fault oa1_short_pair (OA1's input pair at the kit's smallest
       length, every device at a modelled size) runs and raises the noise
       figure by 21 to 46% at every corner. It has no [[fault]] entry and
       stands on the pending list, because the noise row it aims at is missed
       without it. The fault bank_plates_on_level, a wiring slip in the offset
       bank, moves the transistors' mean by 3% of full scale and not the
       model's, and row model_agree catches it in CI.

A fourth reading covered the design as built after the model and noise bench landed:
the noise bench and its model, the drawn int1 (its Magic scripts, picture and
finger-joining step), the datasheet and the pending list, and then the plan revised for
the noise row (OA1 chopped at fs/2 and the cascade's second stage). The quantization
cases were worked by seeded conversions of the model's loop recursion. Its findings T1
to T13 follow. The cascade's second stage is not built yet, so the findings that
depend on it stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - With the lone second-order stage reset before each conversion, the code's
       error is set by the integrator states at sinc3's block boundaries. At 1.0,
       1.5 and 2.0 pF short limit cycles let 15 aF of analog noise spread the code
       by 53 to 59 aF, so the noise row fails for any analog share.
     - The cascade's second stage (int3 and cmp2, the logic combining both bits
       before sinc3) as the mode cascade_en.
     - Not built. It stands on the pending list (finding_t1); the noise bench
       runs the lone stage, whose code rms it prints.
   * - T2
     - high
     - OA1's flicker noise reaches the code as C_S v every cycle, 67 to 71 aF
       below fs/2, 76% of it from the folded-cascode sinks.
     - OA1 chopped at fs/2 (mode chop_en), with switches at the pair's gates, at
       the folding nodes and at the load drains, so that the pair, the sinks and
       the loads sit inside the chopper.
     - noise bench at tt, slow and fast: the join sample's low band weighted by
       sinc3 at fs/2 - f and the alternating fraction from rest runs of the
       drawn int1. Row chopper_alternating holds that fraction to at least
       0.75, and the planted fault chopper_held, a chopper that never toggles,
       is aimed at it. The plan's 3 aF for the flicker left is printed but not
       resolved (flicker_budget on the pending list). Row noise_analog is
       missed and pending.
   * - T3
     - high
     - Each chopper toggle opens two switches between 3.3 pF gates and the
       islands and freezes 8 kT C_eq of differential charge, 22 to 24 aF per code.
       .noise cannot show it.
     - The pair shrinks to 100 um2 at the same W/L. The noise bench measures the
       pair's gate capacitance at its corner (c_gate_pf, 0.23 pF at tt on the
       schematic against 1.0 pF for the old pair) and counts the term from it.
     - noise bench at every corner (chopper_code_af, part of noise_analog).
   * - T4
     - medium
     - The plan's table summed to 34 aF without the cascade's own residual and
       without OA1's white noise below fs/2, which chopping keeps.
     - Table rebuilt, with OA1's thermal noise in both bands at most 20 aF and the
       cascade's residual at the trimmed g1.
     - noise bench prints each share. OA1's thermal share stays above 20 aF
       (doc/failures/noise.md, the chopped attempts), and the cascade's residual
       waits for the second stage (finding_t4 on the pending list).
   * - T5
     - medium
     - The supply plan summed budgets to 156 uA, but OA1 draws 102.5 uA and the
       bias block has no output for OA3, 160.6 uA in all.
     - Budget from the current measured, with int3, cmp2 and a fourth bias output
       at most 3 uA.
     - mean128 (row active_current). OA1 now draws about 98 uA, and int3 waits
       for the second stage (finding_t5 on the pending list).
   * - T6
     - low
     - The gates' charge carried between the islands at each toggle was taken to
       demodulate X1. Its X1/A part keeps its sign and is a leak of
       2 C_gate/(A Cint) a cycle.
     - Plan corrected.
     - The noise model adds the leak when the chopper toggles. The model bench's
       rest run holds the chopper straight, so row model_agree does not see the
       leak (about 1e-5 a cycle at the measured gate).
   * - T7
     - medium
     - OA1's sinks are two six-finger devices mirrored about the cascodes with
       centroids about 47 um apart, and the loads about 75 um apart.
     - Sinks and loads interleaved in common centroid with end dummies.
     - The sinks are drawn as one device of ten fingers each, A B B A A B B A A B
       with dummies at the ends and two inside, in one ring (int1.toml, LVS).
       The loads are not: their common-centroid drawing missed start-up at fast,
       and they stand on the pending list (finding_t7). The chopper encloses
       sinks and loads, so their mismatch leaves the code (row mean_mismatch).
   * - T8
     - medium
     - cmfb1's swinging nets run on metal3 across one half of the input pair.
     - Every slot over the pair reserved.
     - Drawn: no stub of the capacitor row crosses the pair. int1 extraction,
       int1_loop (row int1_pm) and the startup bench on the extracted block.
   * - T9
     - low
     - Array top-plate straps cross other groups' units.
     - Straps in the gaps between rows, or the full row length.
     - Drawn: the top-plate lines run in the gaps between rows, each half's
       lines with a vss shield between them, and each unit reaches its line on
       a short tab, so no line crosses a unit. A half turn about the centre maps
       half A's units and lines onto half B's. The extraction gives 8.55 and
       8.35 fF from suma to sense and from sumb to mirror. int1 extraction, the
       startup bench and the mean rows.
   * - T10
     - low
     - The channel put cm_p1b under suma and the sense node beside sumb.
     - Trunk order suma, sense, vss, mirror, sumb, with vss beside each
       sensitive track.
     - Drawn: the channel's top tracks are suma, vss, sense, vss, mirror, vss,
       sumb, vss, the pair's gates, vss, and OA1's common-mode node runs beside
       no reset or enable line (failure note "The chopped OA1 missed start-up
       once drawn"). int1 extraction and the startup bench on the extracted
       block.
   * - T11
     - low
     - layout/merge_fingers.py keyed fingers without their subcircuit, dropped an
       nf or m already on a line, and split ad and as evenly.
     - Key on the subcircuit, refuse nf, m and mult, keep each finger's diffusion
       on the net it sits on.
     - pytest (tests/test_merge_fingers.py).
   * - T12
     - low
     - CI took 21 to 45 minutes against its 30.
     - Time CI on an idle machine, and cut cycles or their cost where it is over.
     - CI time in the README: a fresh clone of ab67c8d took 1679 s on an idle
       8-core machine with the chopper, its twelve rest runs in the noise bench
       and both start-up benches at the reference tolerance. Cutting cost waits
       for the second stage's issue (finding_t12 on the pending list).
   * - T13
     - high
     - Seeded charge injected at the sense node of the whole circuit spread the
       lone stage's code by 88 aF at 1.5 pF and 66 aF at 1.33 pF, against the
       model's 58.6 and about 30 aF.
     - The model takes the loop's own weights from block runs and is held to
       injected conversions in both modes.
     - Not built; on the pending list (finding_t13).
