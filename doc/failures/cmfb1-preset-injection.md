# OA1's common mode stepping at the release of reset

With the low-offset OA1 in the drawn int1 (see the note on OA1's offset), the crossing run `signoff run signoff/crossings.toml` missed row startup at slow_passives_low (ss, 1.62 V, -40 C, passives low) with 5.055 us against 4 us. At the other crossings and at the three sign-off corners it met the row, with 3.905 us at slow.

A run of the startup deck at that crossing with OA1's first-stage outputs, cmfb1's output and vocm saved showed the cause. OA1's first-stage common mode and the gate level of its output sinks stayed within 2 mV from the last reset cycles into operation, but the voltage that cmfb1's sense capacitors hold moved by about 12 mV after the release. The output common mode followed it, sitting 11 to 12 mV above its running level through the last reset cycles and drifting down over about three cycles once reset was released. The preset and the refresh settle to different levels, because their switches inject different charge for their capacitors: the preset capacitors are four times the refresh capacitors, but their switches were the same W = 1 um lvt devices, with a 2 um pfet on the output side.

The preset switches are now four times the refresh switches on every side (nfets W = 4 um, output pfets W = 8 um), so that the preset behaves as four refresh capacitors in parallel. In runs of the startup deck on a copy of the extracted netlist, scaling only the switches on the cmfb side left the miss as it was (5.055 us), scaling the switches on both plates gave 3.765 us, and scaling every preset switch, the change adopted, gave 3.755 us with the step down to 6 to 8 mV. Larger preset capacitors (1.2 pF with switches six times the refresh ones) sped up the early decay but missed the row at fast with 5.055 us, and were not adopted.

With the change drawn and extracted, the startup bench gives 3.045, 3.365 and 2.645 us at tt, slow and fast, and the crossings' worst is 3.685 us at slow_passives_low. cmfb2 keeps its former preset switches, since int2's common mode met its band at every corner and crossing.
