# Comparator output change at the start of p2

A trim run at fast on the schematic int1 showed bit fall at the start of p2 in counted cycle 63 of its 2.0 pF conversion, after it had risen at the rise of p1, so DAC1 moved no charge in that cycle. Its wave shows bit ringing by a few millivolts at every 20 ns point through that p1 phase. The same ringing, with a change at the fall of the clock, appears in the reset cycles before counting, where rst shorts int2's outputs and X2 is zero, in the runs on the schematic and on the extracted int1 alike.

## The latch resolves at once

The comparator was simulated alone on the schematic, clocked by the noc block with its bench loads, its inputs through 40 kOhm and 72 fF for int2's outputs, q loaded by the gates it drives in the IP, and X2 stepped by 0.4 V of either sign at the start of p2. With reltol 1e-4 and 1 ns steps, X2 was bisected to the trip point, after a decision of each sign, until the step fell below the resolution of a double. The latch resolved within 1.9, 1.5 and 24.2 ns of the rise of p1 at tt, fast and slow, and q never moved later than 30 ns after the rise or at the start of p2. At fast, a sweep in 0.1 uV steps over 1.5 uV either side of zero, which holds both trip points, and the trip points themselves, with steps of both signs, gave the same.

| Corner | trip point after a 1 | trip point after a 0 | longest resolution |
|---|---|---|---|
| tt | -0.109 uV | +0.163 uV | 1.9 ns |
| slow | +0.069 uV | -0.049 uV | 24.2 ns |
| fast | +0.641 uV | -0.448 uV | 1.5 ns |

## Cause

The loop benches simulate with the default reltol, trtol 7 and 20 ns steps. When X2 lies within a few microvolts of the trip point, dp and dn fall together to the latch's balance point, about 0.86 V at fast. Nothing then moves, the step grows to 20 ns, and the trapezoidal rule holds the unstable balance point instead of letting it diverge, with the point-to-point ringing seen on bit. Both inverters stay low, so the NOR latch keeps the previous decision. The latch resolves when the next clock edge shortens the step, at the fall of p1, and the NOR latch passes that decision to q.

The comparator alone reproduces this with the loop benches' numerics. X2 was swept in 0.25 uV steps over 20 uV either side of zero after a decision of each sign, 322 evaluations at each corner. At fast, 10 evaluations held the balance point until the fall of p1 and q moved after the settling time in 4, twice at the start of p2. At tt, 1 held and q moved in 1. At slow none held. Limiting the step to 2 ns removed the holds at fast but still left q moving 31 to 78 ns after the rise in 4 evaluations.

In silicon the balance point diverges with a time constant of about 0.06 ns at fast, 0.1 ns at tt and 0.9 ns at slow, read from the bisections. Even at slow, a hold through a 480 ns phase would need X2 within exp(-500) volts of the trip point, which noise alone excludes. The output stage nevertheless passes a decision whenever it comes, so nothing bounds when q may change within p1.

## An output window, tried and taken out

The window passed the NOR latch's set and reset paths only inside a window that opens at the rise of clk. Each pull-down stack runs from the output through the set device, a device gated by the window and a device gated by clk to vss. A node named window, loaded by a 3 by 3 um MIM capacitor, is reset high through precharge and discharges through a 16 um long nfet after the rise of clk. It falls below vdd/2 2.0, 3.3 and 5.7 ns after the rise of p1 at fast, tt and slow, and below 0.6 V after 7.0, 7.4 and 8.7 ns. A slow reset through a 2 um long pfet keeps it below 0.6 V for 2.4, 4.2 and 8.4 ns after p1 falls, so the window cannot reopen while clk is still above threshold. Two pfets gated by clk complete the pull-up networks while clk is low, and two weak pfets gated by the window hold q and qb once it has shut.

The window device sits in the middle of the stack. With it at the bottom, a late decision joined q to both internal nodes of the stack, and one evaluation at fast with the loop benches' numerics still moved q. With it at the top, the set path slowed until the cmp bench missed its 1 mV decision at slow.

A decision that arrives after the window leaves q at its previous value. At slow this gives the trip points -51.1 uV after a 1 and +33.7 uV after a 0, against the 30 mV allowed for offset and hysteresis.

| Figure, schematic | before | with the window |
|---|---|---|
| cmp delay_ns, tt / slow / fast | 1.89 / 3.07 / 1.45 | 2.88 / 4.67 / 2.16 |
| cmp idd_ua, tt / slow / fast | 0.070 / 0.051 / 0.198 | 0.122 / 0.103 / 0.250 |
| cmp offset and hysteresis, every corner | within the 0.5 mV step | within the 0.5 mV step |
| supply current at fast with the clock stopped, after a 1 / a 0 | 136 / 139 pA | 146 / 148 pA |
| cmp_hold late_changes, tt / slow / fast | 1 / 0 / 4 | 0 / 0 / 0 |

The current figures come from the cmp bench and the clock-stopped figure from a transient of the comparator alone with the cmp bench's loads. The window costs about 50 nA at tt, the charge of its node each cycle, against the 5 uA that the plan's supply budget gives the comparator. The new gates add about 15 fF to the load on p1, by their gate areas.

## The hold bench

The cmp_hold bench holds the case. It runs the comparator alone with the loop benches' numerics, sweeps X2 in 0.25 uV steps over 5 uV either side of zero after a decision of each sign, and counts as late_changes every evaluation in which q leaves its rail later than 30 ns after the rise of p1 or differs at the start of p2 from its level at the end of p1. It also prints unresolved, the evaluations in which the latch was still unresolved 30 ns after the rise, which is expected and not judged. A measure that finds nothing sets late_changes to 1000. Each corner takes about 1.5 minutes.

No layout of the comparator exists, so every figure here comes from the schematic.

## Outcome

The window was adopted for one CI run, on a fresh clone of the commit that added it. signoff/cdc.toml then met every row it met before, with cmp_hold's late_changes at 0 at every corner. The trimmed mean at fast read 0.300% of full scale against 1.068% in the CI run before the window, a change that was not examined. The crossings (signoff/crossings.toml) missed two rows. At slow_passives_low, where the window's MIM capacitor is low and the latch slow, the cmp bench's shortened ramp (8 steps of 0.25 mV) found no decision at all, so comparator_delay gave no value. At fast_low_supply the startup figure rose to 4.065 us against 4 us, where int1's output common mode had already been within 0.2 mV of its 10 mV band at the release of reset. The window was therefore taken out again, the comparator is the one before it, and the case stands on the pending list. A window whose width tracks the latch rather than an RC of the kit's passives would be the next attempt.
