# OA1 first-stage headroom at slow

With pfet_01v8 loads, output devices and mirrors, the threshold near 1.1 V at slow (ss, 1.62 V, -40 C) put the first-stage outputs at 0.32 V, only 0.13 V above the folding nodes, so the NMOS cascodes sat in triode and the tail had 0.23 V across it. oa1_loop at slow still reported 85 dB of gain, but with no headroom left.

The fix makes the loads, PMOS cascodes, output devices and the PMOS mirrors pfet_01v8_lvt, which lifts the first-stage outputs to 0.82 V at slow. The input pair stays pfet_01v8 for its matching. The PMOS cascodes then needed L = 1 um, because at L = 0.5 um the DC gain at fast fell to 75 dB (78.5 dB with L = 1 um).
