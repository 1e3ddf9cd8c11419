# Chopper latches that flipped and raced the logic

The chopper block first took the logic's chop bit into a latch open while the clock was low (sky130_fd_sc_hd__dlxtn_1, gate on the clock pin) and passed it to a second latch open in the gap before p1 (the note on chopper phases that skipped a toggle). The logic moved chop at the rising edge.

The noise bench at fast then gave chop_alternating 0.23, where tt had given 0.97. In the rest run that holds the chopper straight, chop_straight still changed at some rising edges. A copy of that run with the latches' nodes saved showed the capture latch's output rising to the supply at a rising clock edge while its input stayed at 0 V. The same run with a step limit of 0.2 ns, or with Gear integration, kept the latch at 0 V. The harness's clock pin rises in 2 ns, and the simulator took the edge in one trapezoidal step, in which the closing latch settled in its other state. The whole-circuit runs showed the same fault: mean128 at tt and 1.5 pF gave 125 chopper edges in about 130 cycles with 5 gaps other than one cycle. Gear integration kept the chopper regular there too, but took 1082 s against 607 s.

Clocking both latches from a kit buffer ended the flips in the rest runs, but the start-up bench at tt then showed the capture latch taking the logic's new bit at 3.505 us, as the clock rose. The logic moves chop a few nanoseconds after the rising edge, the moment at which the capture latch closes, so the first stage held a race as well as the numerical fault.

The logic now hands chop on at the falling edge, from a register that takes the bit computed at the rising edge, and the chopper block keeps one latch (sky130_fd_sc_hd__dlxtp_1), open only in the gap before p1. The bit it takes has been steady for half a cycle and stays so for another half, and the latch's gate comes from a kit gate, not from the pin.

The crossing typical_high_supply (tt, 1.98 V) then missed start-up with 4.325 us: int2's common mode in reset sat 11 mV below its running level, against 7 mV with chop_en low. Holding the chopper still through reset (the latch's window now also needs rst low) brought it to 4.115 us. The same deck at the reference tolerance (reltol = 1e-4, no xtrtol) gave 2.855 us with chop_en high and with chop_en low, and the same levels to 0.1 mV. At xtrtol = 7 the logic's chop edges had moved int2's computed common mode in reset by 4 mV through the time steps alone. The start-up bench, 13 cycles long, now runs at the reference tolerance, which takes about 180 s a run instead of 60 s, and every corner and crossing meets the row.
