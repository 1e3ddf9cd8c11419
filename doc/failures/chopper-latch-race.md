# Chopper phases that skipped a toggle

The first chopper block took the logic's chop bit into a latch open during p1, and passed it to a second latch open in the gap before p1. The second latch closes when p1 rises, which is the moment the first one opens, and the two paths have about the same delay. In the rest run at tt (chop_rest, schematic int1, toggling mode) the chopper's state ran straight, crossed, crossed, straight, straight, crossed, straight, crossed, crossed over successive cycles, so that OA1's error alternated only part of the time.

The first latch was changed to take the bit while the clock is low (sky130_fd_sc_hd__dlxtn_1), half a cycle after the logic moved it, closing at the rising edge before the logic's flip-flop can move it again. The second latch opens only while the clock is high, so the two latches are never open together. The same run then alternated at every cycle.

That block raced the logic in turn and was replaced (the note on chopper latches that flipped and raced the logic).
