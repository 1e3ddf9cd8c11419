# noc: pfet leakage with the clock stopped

At fast (ff, 1.98 V, 85 C) a pfet_01v8 of L=0.15 leaks about 57 nA per um of width, against 1.4 nA at L=0.18 and a few pA at L=0.25. The first noc drew 724 nA with en low in the noc bench at fast, more than the whole analog sleep budget.

Every pfet in noc now has L=0.25 or longer. The stopped current at fast is 0.6 nA.
