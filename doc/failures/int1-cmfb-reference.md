# CMFB refresh disturbed OA1's bias

cmfb1 first took its reference vbref from OA1's own bias diode (the ib pin). The startup bench at slow then showed the cycle mean of that node still 1.35 mV off its final level 4 us after enable, about 2% of OA1's bias current, because every refresh of the switched-capacitor CMFB moved charge into the diode node while the output common mode converged. The bias block itself had settled within 1.4 us.

The fix gives cmfb1 a reference of its own. The bias block's spare output ib3 (2.5 uA) feeds a replica diode in int1 at the same current density as OA1's bias diode (L = 2 um, 2.5 uA per um of width), and cmfb1's vbref is tied to it. With that, the startup bench at slow settles OA1's bias node within 1.4 us of enable. int2 still takes cmfb2's reference from OA2's bias node, whose disturbance stayed below 0.7 mV in the same run.
