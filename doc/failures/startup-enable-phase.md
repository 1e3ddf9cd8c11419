# Start-up that waited for the clock edge after enable

The logic powered the analog part (en_a) and raised reset (rst_i) at the first rising clock edge at which it saw enable high. The start-up bench raised enable 50 ns before that edge, so en_a followed enable almost at once, and the row startup was met with 3.415 us at slow. A timer on clk raises enable just after a rising edge, a whole period before the logic samples it, and no bench raised enable at that phase.

The bench startup_timer, the same run with enable 5 ns after a rising edge, showed the miss on the extracted int1 at slow: en_a rose 0.990 us after enable, reset was released at 4.99 us, and X1's output common mode settled only 4.595 us after enable, against 4 us.

## Cause

The analog part needs about 3 to 3.5 us from en_a at slow, int1's output common mode being the last to settle, and the wait for the sampling edge adds up to one clock period to that. The conversion itself was not harmed, because reset is released at edge 5 in either case.

## Fix

en_a and rst_i now follow enable itself: en_a is enable and not data-ready, and rst_i is enable and not the register that edge 5 sets. Both registers are cleared at an edge with enable low, so the two outputs are free of glitches as long as enable comes from a timer on clk. The wake counter, the 256 counted cycles and data-ready at edge 261 are as before, and en_a now also falls as soon as enable falls. The logic bench checks en_a and rst_i after each change of enable and before the edge that samples it, and the earlier logic fails it with 94 mismatches.

| Bench, run on its own | tt | slow | fast |
|---|---|---|---|
| startup_timer, before the fix | | 4.595 us | |
| startup_timer | 3.515 us | 2.985 us | 2.825 us |
| startup | 2.635 us | 3.065 us | 2.415 us |

## The reset kick at tt

At tt the figure of startup_timer is set by X1 during reset, not by the common mode. Each start of p2 in reset joins S to the summing node while the plates step, and X1 moves by 1.0 to 1.4% of vref for about 3 ns before the output short pulls it back. The bench judges X1 to 1% on its 10 ns samples, which caught 1.05% at 2.505 us and 1.02% at 3.505 us after enable and 1.00% at 4.505 us. A run of the same deck with 1 ns steps gave 4.51 us, because its samples catch the kick of the last p2 in reset. The startup bench, whose samples fall 15 to 25 ns after the start of p2, reads 0.1% there. The kick is listed on the pending list (startup_kick).
