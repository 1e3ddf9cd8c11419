Design review
=============

The architecture was reviewed before design by reading it against the specification
and working concrete cases through it. Each finding below holds a failing case, its
severity, the fix taken into the architecture or the reason for none, and the bench or
run that covers it. Findings R1 to R12 came from that review. Q1 came from a second
reading of the architecture, and its arithmetic was checked here. A finding whose
covering bench is not built yet says so and stands on the pending list
(signoff/pending).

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
     - noise bench at tt, slow and fast. Not built yet, listed as pending.
   * - R3
     - medium
     - OA1's offset moves C_S Vos each cycle. With 7 pF on S, 3 sigma of 0.5 mV
       is 1.2% of full scale and the tt error sum reached 2.2%.
     - Input pair sized for 0.35 mV sigma, 0.8% of full scale at 3 sigma.
     - mean128 with 4 fixed mismatch seeds (row mean_mismatch).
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
     - model bench at every corner. Not built yet, listed as pending.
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
     - trim at fast printing its codes. The trim computation is not built yet,
       listed as pending.
   * - R11
     - low
     - An all-ones bitstream gives 32768, which wraps to -32768.
     - The code saturates at -32768 and 32767.
     - Saturation is in the logic (rtl/cdc_logic.sv). The logic bench with
       all-ones and all-zeros vectors is not built yet, listed as pending.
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
     - noise bench. Not built yet, listed as pending with this rule.
