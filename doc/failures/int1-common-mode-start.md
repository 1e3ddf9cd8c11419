# Integrators' output common mode not settled when counting starts

The startup figure first judged X1, X2, the summing nodes and the bias, but not the output common mode of the integrators. Judged as cycle means within 10 mV of their level at the end of the run, through the first cycle after the release of reset, OA1's output common mode at the release was still 107 mV off at tt and the startup bench could not place it within the window at any corner. The dynamic common-mode loops start with empty capacitors, and each refresh removes only half of the error, because the refresh capacitors equal the sense capacitors.

A larger refresh alone did not help. A debug run at slow with the refresh nodes saved showed vocm pulled from 762 mV to 838 mV at the start of each p2 and still 50 mV high at its end. The bias block made vocm with two long diodes at a fraction of a microampere, so each refresh dumped its error charge into vocm and carried the error back. With vocm replaced by a stiff source in that debug run, OA1's common mode settled within 3 mV of its final level by the release.

The fix has two parts. The vocm diodes are now short (L = 1 um, 8 times the former W/L), which costs about 6 uA and holds vocm through each refresh. cmfb1 and cmfb2 gained a preset: while rst and p1 are both high, a 0.8 pF capacitor on each side, held at vocm - vbref in every p2, joins the sense capacitor, so a refresh during reset leaves about a sixth of the error instead of a half. Outside reset the preset capacitors stay on their p2 levels and load neither output.

Two details followed from runs of the sleep and startup benches. With the preset gate built of lvt devices, its output pfet is off while asleep and leaked about 0.37 uA at fast, so the sleep bench read 0.75 uA. That pfet is now a standard device, and the sleep bench reads 0.011 uA. With the whole gate in standard devices instead, int2's common mode at fast sat 10 mV away from its running level at the release, because the preset pulse then ends later within p1. The gate's other devices stay lvt. The startup bench then gives 3.22, 3.61 and 2.78 us at tt, slow and fast on the schematic.
