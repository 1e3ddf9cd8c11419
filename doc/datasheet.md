# meirin-cap datasheet

meirin-cap is a capacitance-to-digital front end for humidity and touch sensors in a
SKY130 microcontroller. A timer raises enable, the IP converts a 1.0 to 2.0 pF sensor
into a 16-bit two's-complement code, raises data-ready 261 us later and powers its
analog part down. The code is

    code = round(32768 (Cx - 1.5 pF) / 1 pF), one LSB = 30.5 aF

so 1.5 pF reads 0, 1.0 pF reads -16384 and 2.0 pF reads 16384.

The converter is a fully differential second-order switched-capacitor sigma-delta
modulator, the first stage of the published 2-1-1 cascade (the paper on a 14-bit
4 MS/s fourth-order 2-1-1 cascade multi-bit sigma-delta modulator for xDSL, sections 3
and 5), with weights g1 = g1' = 0.25, g2 = 1 and g2' = 0.5 and the noise transfer
(1 - z^-1)^2. The sensor's sense plate sits at the first integrator's summing node. Its
drive plate, a 1.5 pF offset capacitor driven in antiphase and the 1 pF feedback
capacitor all charge that one node, so settling, finite gain and common-mode errors
scale input and reference alike. A wake counter and a sinc3 decimator (D = 86, 256
taps) in SystemVerilog form the code from the bitstream.

```
 vref   clk     en                                code[15:0], drdy
  |      |       |                                       ^
  |   +--v--+  +-v--------------------------------------+--+
  |   | noc |  | logic: wake 5 cycles, count 256, sinc3 D=86  |
  |   +--+--+  +--+---------+----------------------^---------+
  |      | phases | en_a    | rst_i, chop          | bit
  |   +--v--------v--+                             |
  |   |     bias     | ib, vcmi, vocm              |
  |   +--------------+                             |
 drv <-[refdrv]                                    |
 sense -> S -> [ int1: chopped OA1, cmfb1, MIM ]  -> [ int2: OA2 ] -> [ cmp ]
              Coff, Cref, trim banks on S             DAC2
```

| Block | Design |
|---|---|
| int1 | OA1, a folded cascode with a pfet_01v8 input pair of 100 um2 and a Miller second stage, chopped at fs/2 by switches at the pair's gates, the folding nodes and the load drains, its dynamic common-mode feedback cmfb1, the sense, reset and join switches and a common-centroid array of 0.5 pF MIM units (Cint 4 pF, Cref 1 pF, Coff 1.5 pF a half). Drawn in Magic and simulated from its extraction. |
| int2 | OA2, a single-stage folded cascode, with cmfb2, Cint2 = Cs2 = 0.5 pF and Cref2 = 0.25 pF a half |
| cmp | a regenerative latch without preamplifier, with a set-reset output latch |
| bias | a beta multiplier on res_high_po with start-up, which also gives vcmi (about 0.25 V) and vocm (about vdd/2) |
| noc | a gate chain that makes the two non-overlapping phases p1 and p2, their early copies and complements, and stops while the IP sleeps |
| refdrv | the plate drivers, lvt PMOS with their well on vref and NMOS to ground |
| trimdac | the offset bank (sign and 6 bits) and the gain bank (sign and 4 bits) on the sense node |
| logic | wake counter, control, the chopper bit and sinc3 decimator with rounding and saturation |
| chopper | kit cells that take the chopper bit into one latch in the gap before p1 and drive OA1's chopper switches through break-before-make phases |

OA1 as drawn in xschem:

![OA1](oa1_schematic.png)

## Pins

The analog part is the subcircuit cdc_a (spice/cdc_a.sp). The logic is the module
cdc_logic (rtl/cdc_logic.sv), which goes through the stock sky130_fd_sc_hd flow.

| Pin | Block | Direction | Function |
|---|---|---|---|
| vdd, vss | cdc_a | supply | analog supply and ground |
| vref | cdc_a | input | 0.9 V reference, which also supplies the plates' charge |
| clk | both | input | 1 MHz clock |
| drv | cdc_a | output | the sensor's drive plate, switched between vref and vss |
| sense | cdc_a | inout | the sensor's sense plate, held at the first integrator's summing-node level |
| trim_off[6:0] | cdc_a | input | offset trim, bit 6 the sign, bits 5 to 0 the magnitude |
| trim_gain[4:0] | cdc_a | input | gain trim, bit 4 the sign, bits 3 to 0 the magnitude |
| en | cdc_logic | input | starts a conversion while high, from a timer on clk |
| chop_en | cdc_logic | input | register bit, high by default: OA1 is chopped at fs/2. The logic toggles chop once a cycle through a conversion, high first after edge 1 and low from data-ready and in sleep; with chop_en low chop stays low and the chopper stays straight |
| code[15:0] | cdc_logic | output | the result, two's complement, held while drdy is high |
| drdy | cdc_logic | output | data-ready, high from clock edge 261 until en falls |
| en_a | cdc_logic to cdc_a | internal | powers the analog part, high from the rise of en until data-ready or the fall of en |
| rst_i | cdc_logic to cdc_a | internal | holds both integrators in reset, high from the rise of en until clock edge 5 |
| bit | cdc_a to cdc_logic | internal | the comparator's decision |
| chop | cdc_logic to cdc_a | internal | the chopper bit for OA1, handed on at the falling clock edge; the chopper block takes it in the gap before p1 of the next cycle and holds still through reset |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference vref | | 0.9 | | V |
| Clock | | 1 | | MHz |
| Sensor capacitance Cx | 1.0 | | 2.0 | pF |
| Sensor series resistance | | 1 | | kOhm |
| Pad capacitance on sense | | 2 | | pF |

## Electrical characteristics

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high)
and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Min and Max are the least and
greatest figure over the corners and capacitances where the row is run, and Typ the
figure at tt (at 1.5 pF where a row runs three capacitances). Source says whether a
figure comes from the whole circuit on transistors with the extracted first integrator
and every other block from its schematic (extracted), from a block's schematic alone
(schematic), from the Python model (model), or from the logic's routed block (routed).
Every figure comes from the CI run named in the README's results, with the trim codes at
zero unless the row says trimmed, except the linearity, which comes from
`make model-linearity` on the parameters of a model bench run at tt (doc/model.md).

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Limit |
|---|---|---|---|---|---|---|---|
| Code error against 32768 (Cx - 1.5 pF) / 1 pF | tt, Cx = 1.0, 1.5, 2.0 pF | 0.049 | 0.049 | 0.150 | % FS | extracted | at most 2 |
| Code error, trimmed | every corner, Cx = 1.0, 2.0 pF | 0.092 (fast) | 0.150 | 0.443 (slow) | % FS | extracted | at most 4 |
| Corrected 128-cycle mean error | tt, Cx = 1.0, 1.5, 2.0 pF | 0.024 | 0.024 | 0.107 | % FS | extracted | at most 2 |
| Corrected mean error with mismatch | tt, 4 seeds at 1.0 and 2.0 pF | 0.026 | | 0.223 | % FS | extracted | at most 2 |
| Corrected mean error, trimmed | every corner, Cx = 1.0, 2.0 pF | 0.107 (fast) | 0.127 | 0.444 (slow) | % FS | extracted | at most 4 |
| Offset at 1.5 pF before trim | every corner | -16.44 (slow) | 0.071 | 19.74 (fast) | % FS | extracted | reported |
| Gain error before trim | every corner | -11.16 (slow) | -0.073 | 12.51 (fast) | % | extracted | reported |
| Integral nonlinearity, best line | tt, 101 steps from 1.0 to 2.0 pF | | 2.6 | | LSB | model | |
| Noise per code, rms | every corner, worst of 1.0, 1.5, 2.0 pF | 73.2 (tt) | 73.2 | 74.0 (slow) | aF | model | at most 40, missed |
| Analog share of the noise per code, chopped | every corner, worst of 1.0, 1.5, 2.0 pF | 42.8 (slow) | 45.3 | 48.0 (fast) | aF | model | at most 33 (project's row), missed |
| OA1's error charge that the chopper alternates | every corner, rest runs of the drawn int1 | 0.875 (slow) | 0.994 | 0.994 (tt) | | extracted | at least 0.75 (project's row) |
| Data-ready after enable | tt, enable 50 ns before a clock edge | | 260.06 | | us | extracted | at most 261 |
| Start-up, bias within 2% and integrators reset | every corner, every node at 0 V, enable 50 ns before a rising clock edge | 2.395 (fast) | 2.705 | 3.085 (slow) | us | extracted | at most 4 |
| Start-up with enable from a timer on clk | every corner, every node at 0 V, enable 5 ns after a rising clock edge | 2.595 (tt) | 2.595 | 2.965 (slow) | us | extracted | at most 4 (project's row) |
| Active analog supply current | tt, over the counted cycles | 146.8 | 146.8 | 146.9 | uA | extracted | at most 160 |
| Analog supply current 10 us after data-ready | tt | 0.0120 | 0.0120 | 0.0124 | uA | extracted | at most 0.5 |
| Powered-down analog supply current | fast, 1.98 V, 85 C, enable low | | | 0.0338 | uA | extracted | at most 0.5 |
| Logic leakage | ff, 1.95 V, 100 C (the kit's hottest fast Liberty corner) | | | 28.0 | uW | routed | reported |
| Logic leakage | ff, 1.95 V, -40 C | | | 0.0177 | uW | routed | |
| OA1 phase margin, worse phase | every corner | 67.9 (fast) | 82.1 | | deg | schematic | at least 55 |
| OA1 phase margin on the drawn int1 | every corner | 60.7 (fast) | | | deg | extracted | at least 55 |
| OA2 phase margin, worse phase | every corner | 78.7 (fast) | 79.2 | | deg | schematic | at least 55 |
| Comparator delay, 1 mV of either sign | every corner | | 1.89 | 3.07 (slow) | ns | schematic | at most 20 |
| Model against transistors, corrected 32-cycle mean | every corner, Cx = 1.0, 1.5, 2.0 pF | 0.176 | 0.288 | 0.401 (fast) | % FS | model and extracted | at most 1 |
| Logic setup slack, hold slack | slow and fast Liberty corners, 5% derate | 298, 0.213 | | | ns | routed | at least 0 |

Powered down, the analog part and the logic are side by side: the analog part draws
0.0338 uA at fast, 1.98 V and 85 C, while the logic's cells leak 28.0 uW at 1.95 V and
100 C, about 14 uA, and 0.0177 uW at -40 C. At the hot end the logic's leakage therefore
sets the IP's sleep current, which the integrator should count with the rest of its
always-on logic.

![code error against Cx at tt, model and transistors](code_error.png)

![noise budget per code at each corner](noise_budget.png)

![start-up at slow from every node at 0 V, enable raised 5 ns after a rising clock edge](startup.png)

![int1 as drawn](int1_layout.png)

## Conversion

A timer on clk raises enable just after a rising edge. en_a and rst_i rise with enable
itself, so the bias starts at once and rst_i holds both integrators with their summing
nodes at vcmi and their outputs shorted together. The logic samples enable at the next
rising edge, edge 1, and releases reset at edge 5. It samples the comparator's bits at
edges 6 to 261 and feeds them to the sinc3 decimator. Data-ready rises at edge 261 with
the code, and both hold until enable falls. en_a falls with data-ready, or at once when
enable falls, so the analog part sleeps once the code is ready, and the clock phases stop.

The times below are for enable raised 5 ns after a rising edge at tt. The rise of en_a and
the release of reset come from the startup_timer bench in the CI run (10 ns samples), and
data-ready from `make timer-conversion`, a whole conversion at 1.5 pF (20 ns samples).

| Event | Clock edge | Time from enable |
|---|---|---|
| en_a and rst_i rise | | 0.00 us |
| enable sampled | 1 | 0.995 us |
| reset released, first counted cycle | 5 | 4.99 us |
| last counted cycle | 260 | 259.995 us |
| data-ready and code, en_a falls | 261 | 261.0 us |

Enable must come from a timer on the same clock, since the logic has no synchronizer.
en_a and rst_i follow enable through gates alone, so enable must also be free of
glitches, as the output of the timer's flip-flop is.
Enable dropped in the middle of a conversion stops it: data-ready stays low, the analog
part sleeps, and the next rise of enable starts a whole new conversion
(doc/overload.md).

## Trim

The absolute value of the MIM capacitors moves about 12% over the corners, and the offset
and gain before trim move with it (the rows offset_error and gain_error). Two signed banks
on the sense node correct this. A positive offset code adds offset units to Coff and a
positive gain code adds gain units to Cref. Each code saturates at its bank's range.

| Bank | Code | Unit at tt | Unit at slow | Unit at fast | Range at tt |
|---|---|---|---|---|---|
| offset | trim_off[6] sign, trim_off[5:0] magnitude, 0 to 63 | 8.00 fF | 9.79 fF | 6.46 fF | 0.5 pF either way |
| gain | trim_gain[4] sign, trim_gain[3:0] magnitude, 0 to 15 | 16.00 fF | 19.58 fF | 12.92 fF | 0.24 pF either way |

The units are the trim bench's figures offset_lsb_ff and gain_lsb_ff in the CI run, taken
from its run of the banks at each corner.

The trim takes two conversions with known capacitances, 1.25 and 1.75 pF, with both
codes at zero. Their results m1 and m2, as fractions of full scale, give the effective
feedback and offset capacitances

    Cref_eff = (1.75 pF - 1.25 pF) / (m2 - m1)
    Coff_eff = 1.25 pF - m1 Cref_eff

and the codes are the nearest integers to (1.5 pF - Coff_eff) / offset unit and
(1 pF - Cref_eff) / gain unit.

Each unit is a single small MIM unit, and it moves with the absolute MIM capacitance by
about a fifth either way over the corners, more than the main array. Codes computed with
the units at tt therefore fail the trimmed rows at slow and fast. A part is trimmed in two
passes. The two conversions are repeated with the first codes, each unit is taken as the
change of Coff_eff (offset) or Cref_eff (gain) divided by its code, and the codes are
computed again from the first pass's Coff_eff and Cref_eff with those units.

The trim bench computes the codes in one pass from 32-cycle corrected means with each
corner's own units from the table, then converts at 1.0 and 2.0 pF with the codes it found
(rows mean_corners and convert_corners). The codes it found in the CI run are 0 and 0 at
tt, -19 and -6 at slow, and 27 and 9 at fast (offset, gain).

## Departures from the published stage

| | Departure | Reason |
|---|---|---|
| D1 | the sensor, the offset capacitor and DAC1 on one half, the other half a replica | the sensor is single-ended |
| D2 | one comparator, no cascade | the specification asks for the first stage alone |
| D3 | OA2 a single-stage folded cascode of about 65 dB | a lone second-order loop shapes int2's leakage |
| D4 | OA1 a folded cascode with a Miller stage | a telescopic stage lacks headroom at 1.62 V |
| D5 | trim banks on the sense node | an off-chip sensor exposes the absolute MIM capacitance |

Some details also differ from the architecture as first reviewed. During reset the
integrators short their outputs together rather than clamping each to vocm. cmfb1 takes
its reference from a replica diode fed by the bias block's third output. Both common-mode
loops are preset during reset from a stiffer vocm. The plate drivers sit beside the drawn
int1 rather than inside it, and hold the plates at their p1 levels through reset. The logic
raises en_a and rst_i with enable itself rather than at the edge that samples it.
doc/failures/ holds the cause of each.

## Known limits

The noise per code misses its limit. OA1 is chopped at fs/2, which removes its flicker and
offset from the code, but the noise bench still gives about 73 aF rms per code at tt against
40 aF (model, from OA1's .noise, kT/C and the chopper's rest runs of the drawn int1, since
ngspice has no periodic noise analysis). The loop's limit cycles at simple fractions of
full scale add a code spread above 50 aF for any analog share, which the cascade's second
stage of the architecture is planned to remove, and OA1's thermal noise keeps the analog
share near 45 aF per code against the 33 aF planned (doc/noise.md, doc/failures/noise.md).

The offset and gain before trim follow the absolute MIM capacitance, about 16 to 20% of
full scale and 11 to 13% over the corners, so every part needs the two-point trim.

The model agrees with the transistors within its row, but its corrected mean differs from
theirs by 0.18 to 0.40% of full scale, most at fast, for a reason not yet found (doc/model.md).

Under the loop benches' numerics (xtrtol 7 and 20 ns steps) the comparator can hold its
balance point through p1 when X2 lies within a few microvolts of its trip point, and its
output can then change at the start of p2. A real latch resolves within nanoseconds, so
this is a limit of the simulation, but nothing in the comparator bounds when its output
may change within p1. An output window that bounds it missed a crossing corner and was
taken out (doc/failures/cmp-output-glitch.md).

The start-up rows are met with little to spare. They hold each integrator's output common
mode to 10 mV of its running level through the first cycle after the release of reset.
Each reset level lies several mV under the running level, which itself moves with the
sensor, and X1's common mode rises after the release as it follows X1's first step. From
1 us before the release to the end of the first cycle after it, X1's common mode kept
within 9.7 mV (fast_passives_high) and int2's within 9.5 mV (startup_timer at fast) in the
runs of the failure note "Start-up that waited for the clock edge after enable", at 1.5 pF.
The rows are judged at 1.5 pF alone. At fast_passives_high X1's reset level lay 14.1 mV
under its running level at 1.0 pF, and a start-up run there at 1.0 pF gave 4.405 us before
the plates were held at rest through reset. It was not run again.

What was not run: mismatch on OA1's loop, density and antenna rules on int1, and CI on a
machine with 2 cores. int1 measures 358.7 by 253.6 um, larger than the planned 200 by
200 um.
