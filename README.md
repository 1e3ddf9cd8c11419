# meirin-cap

meirin-cap is a capacitance-to-digital front end for humidity and touch sensing in a
SKY130 microcontroller. A timer raises enable, and 261 cycles of the 1 MHz clock later
the IP presents a 16-bit two's-complement code for a 1.0 to 2.0 pF sensor and powers
its analog part down:

    code = round(32768 (Cx - 1.5 pF) / 1 pF), one LSB = 30.5 aF

The converter is a fully differential second-order switched-capacitor sigma-delta
modulator, the first stage of the 2-1-1 cascade in the paper on a 14-bit 4 MS/s
fourth-order 2-1-1 cascade multi-bit sigma-delta modulator for xDSL (section 3: weights
g1 = g1' = 0.25, g2 = 1, g2' = 0.5, noise transfer (1 - z^-1)^2), followed by a wake
counter and a sinc3 decimator (D = 86, 256 taps) in SystemVerilog. The sensor's sense plate sits at the
first integrator's virtual ground, and its drive plate, a 1.5 pF offset capacitor in
antiphase and the 1 pF feedback capacitor all charge one summing node, so settling,
finite gain and common-mode errors scale input and reference alike.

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

The datasheet (doc/datasheet.md) gives the pins, operating conditions, electrical
characteristics over the corners, conversion timing, trim procedure and known limits.

## Results

Every figure below comes from the run of `.ci/run` described under Run time. The first table is signoff's own for
`signoff run signoff/cdc.toml` at the typical, slow and fast corners (tt, 1.8 V, 27 C;
ss, 1.62 V, -40 C with resistors and capacitors high; ff, 1.98 V, 85 C with resistors and
capacitors low). In every bench of the whole circuit the first integrator int1 is its
extracted layout (capacitance only) and every other block its schematic, which signoff's
status column reports as "on the schematic". oa1_loop and oa2_loop simulate OA1 and OA2
from their schematics. The noise rows come from the model (benches/noise.py), fed by
.noise and block runs of the schematics at each corner and by rest runs of the extracted
int1 that measure the chopper. The model's agreement row compares the model, fed by block
runs and by the extracted int1's capacitances, with short transistor runs of the whole
circuit. The logic's rows come from Icarus and from the routed block of the stock flow.
Worst is the figure nearest to or furthest past its limit over the corners, capacitances
and mismatch samples, and Least and Greatest give its range. The last thirteen rows are the
project's own, from the block budgets, the plan's noise table and the start-up with enable
raised just after a clock edge, as a timer on clk raises it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| corrected 128-cycle mean against (Cx - 1.5 pF)/1 pF at 1.0, 1.5 and 2.0 pF, no trim | at most 2 | 0.10694 | % FS | tt cx=2.0p | 0.024384 | 0.10694 | met on the schematic |
| the same mean with fixed-seed mismatch at 1.0 and 2.0 pF, every sample | at most 2 | 0.22263 | % FS | tt cx=1.0p sample 1 | 0.025539 | 0.22263 | met on the schematic |
| corrected 128-cycle mean at 1.0 and 2.0 pF after the two-point trim, extracted first integrator | at most 4 | 0.44409 | % FS | slow | 0.10665 | 0.44409 | met on the schematic |
| offset at 1.5 pF before any trim (reported) | no limit | 0.070976 | % FS | tt | -16.442 | 19.741 | measured on the schematic (stretch) |
| gain error before any trim (reported) | no limit | -0.072834 | % | tt | -11.163 | 12.51 | measured on the schematic (stretch) |
| 16-bit code against 32768*(Cx - 1.5 pF)/1 pF, whole circuit with its logic, no trim | at most 2 | 0.14954 | % FS | tt cx=2.0p | 0.048828 | 0.14954 | met on the schematic |
| 16-bit code at 1.0 and 2.0 pF after the two-point trim, whole circuit with its logic | at most 4 | 0.4425 | % FS | slow | 0.091553 | 0.4425 | met on the schematic |
| data-ready after enable (enable raised just before a clock edge) | at most 261 | 260.06 | us | tt cx=1.0p | 260.06 | 260.06 | met on the schematic |
| analog supply current 10 us after data-ready | at most 0.5 | 0.01238 | uA | tt cx=1.0p | 0.01197 | 0.01238 | met on the schematic |
| active analog supply current, mean over the counted cycles | at most 160 | 146.89 | uA | tt cx=2.0p | 146.77 | 146.89 | met on the schematic |
| powered-down analog supply current at fast, 1.98 V, 85 C | at most 0.5 | 0.033766 | uA | fast | 0.033766 | 0.033766 | met on the schematic |
| logic leakage from the routed netlist at the kit's hottest fast Liberty corner, ff 1.95 V 100 C (reported) | no limit | 28000 | nW | tt | 28000 | 28000 | measured (stretch) |
| from enable with all nodes at 0 V: bias currents within 2% of final and integrators reset | at most 4 | 3.085 | us | slow | 2.395 | 3.085 | met on the schematic |
| stretch: settling within 1.5 us | at most 1.5 | 3.085 | us | slow | 2.395 | 3.085 | missed on the schematic (stretch) |
| OA1 phase margin with its switched-capacitor load, worse of the two phases | at least 55 | 67.858 | deg | fast | 67.858 | 82.092 | met on the schematic |
| OA2 phase margin with its switched-capacitor load, worse of the two phases | at least 55 | 78.744 | deg | fast | 78.744 | 79.195 | met on the schematic |
| noise per code (model: OA1 .noise and switch kT/C, with quantization and rounding) | at most 40 | 73.965 | aF rms | slow | 73.158 | 73.965 | missed on the schematic |
| stretch: noise per code | at most 15 | 73.965 | aF rms | slow | 73.158 | 73.965 | missed on the schematic (stretch) |
| model's corrected mean against the transistors at 1.0, 1.5 and 2.0 pF | at most 1 | 0.40083 | % FS | fast | 0.17576 | 0.40083 | met on the schematic |
| self-checking bench around the model and reset test in Icarus | at most 0 | 0 | failures | tt | 0 | 0 | met |
| routed with the kit's stock OpenROAD flow: DRC and routing violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 297.86 | ns | tt | 297.86 | 297.86 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.2125 | ns | tt | 0.2125 | 0.2125 | met |
| S reset and S-to-summing-node switch at vcmi, nfet_01v8 W=4 (finding R8) | at most 1000 | 297.45 | Ohm | slow | 252.19 | 297.45 | met on the schematic |
| lvt switch at vocm, W=2: int2 sampling (0.5 pF settles to 0.01% within 100 ns) and CMFB refresh (finding R8) | at most 20000 | 13179 | Ohm | slow | 1107.1 | 13179 | met on the schematic |
| refdrv pulls a 2 pF plate through 1 kOhm to within 0.01% of vref | at most 100 | 47.336 | ns | slow | 32.787 | 47.336 | met on the schematic |
| refdrv pulls a 2 pF plate through 1 kOhm to 0 V, within 0.01% of vref | at most 100 | 21.52 | ns | slow | 21.212 | 21.52 | met on the schematic |
| smallest gap between the phases | at least 3 | 5.811 | ns | fast | 5.811 | 10.837 | met on the schematic |
| largest gap between the phases | at most 25 | 15.451 | ns | slow | 8.371 | 15.451 | met on the schematic |
| bias currents and references within 2% of final from every node at 0 V | at most 2 | 1.3519 | us | slow | 0.76746 | 1.3519 | met on the schematic |
| OA1's common-mode loop through cmfb1, worse of the two phases | at least 55 | 125.96 | deg | slow | 125.96 | 129.19 | met on the schematic |
| OA2's common-mode loop through cmfb2, worse of the two phases | at least 55 | 77.488 | deg | fast | 77.488 | 79.036 | met on the schematic |
| analog share of the noise per code with the chopper on (model: OA1 .noise, kT/C of the resets and of the chopper, the chopper's effect from rest runs of the drawn int1), worst of 1.0, 1.5 and 2.0 pF | at most 33 | 47.967 | aF rms | fast | 42.84 | 47.967 | missed on the schematic |
| fraction of OA1's error charge a cycle that the toggling chopper alternates, from rest runs of the drawn int1 on the mismatch sample of largest offset: 0 for a chopper that never moves, about 0.5 for one that swaps half of OA1; the switches' own charge, which mismatch moves, scatters the estimate by up to about 0.13 | at least 0.75 | 0.87491 |  | slow | 0.87491 | 0.99352 | met on the schematic |
| start-up as the row startup, with enable raised 5 ns after a rising clock edge, a whole period before the logic samples it | at most 4 | 2.965 | us | slow | 2.595 | 2.965 | met on the schematic |
| clock to output for a 1 mV input of either sign | at most 20 | 3.074 | ns | slow | 1.4468 | 3.074 | met on the schematic |

A row that is not met stands in signoff/pending with its reason. The noise row and the
project's row noise_analog are missed at every corner. OA1 is chopped, so its flicker and
offset leave the code, but OA1's thermal noise keeps the analog share at 42.8 to 48.0 aF
per code against 33 aF, and the lone stage's limit cycles keep the code's rms above 50 aF
for any analog share (doc/noise.md, doc/failures/noise.md). The cascade's second stage of
the architecture is the planned cure. The trimmed 16-bit codes of row convert_corners come
from the trim bench's full conversions, and the untrimmed ones of row convert_typ from the
convert bench, which runs a whole conversion from enable with the logic in d_cosim and
reads the code and data-ready from its outputs.

The planted faults of this configuration were each caught in the same CI run (4 of 4, 433 s):
oa1_small_miller (OA1's Miller capacitors a tenth of their size) by row oa1_pm,
bank_plates_on_level (a wiring slip in the offset bank, which moves the transistors' mean
and not the model's) by row model_agree, logic_wrap (a code that wraps instead of
saturating) by row logic_bench, and chopper_held (the chopper block's latch with its gate on
ground, so that the chopper never moves) by row chopper_alternating, which it drives to 0 at
every corner. A fault aimed at the noise row waits on the pending list until that row is
met.

The drawn int1 is judged on its own by `signoff run signoff/int1.toml`. Its figures below
come from the same CI run: zero DRC errors in the kit's KLayout deck and in Magic's full
rules, an LVS match of 124 devices and 26 ports, a capacitance extraction with 4168 fF of
wiring, and an area of 90,963 um2. Its locked row and the project's common-mode row, on
the extracted netlist:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OA1 phase margin with its switched-capacitor load on the drawn and extracted first integrator, worse of the two phases | at least 55 | 60.748 | deg | fast | 60.748 | 78.304 | met |
| common-mode loop phase margin through cmfb1 on the drawn and extracted first integrator, worse of the two phases | at least 55 | 124.46 | deg | fast | 124.46 | 129.28 | met |

The planted layout fault int1_swapped_cint_unit is caught by LVS. The crossings of the
corners (doc/crossings.md) met all 13 of their rows at all six crossings in the same CI run.

## Use

A typical conversion's bitstream mean at one capacitance, on transistors at the
typical corner:

    make run CX=1.5p

The whole check, as CI runs it (netlists from the xschem sources, the logic, the
Python tests, then every sign-off configuration):

    make check

The first integrator's drawing, its extraction for the benches, and the picture of it:

    make layout extracted layout-image

The short benches at the corners' crossings (also part of `make check`):

    make crossings

The records kept outside CI: the overload cases (doc/overload.md), the model's
linearity, offset and gain before trim and code noise (doc/model.md, doc/noise.md), a
whole conversion with enable raised just after a rising clock edge (the datasheet's
conversion table), and the datasheet's plots and OA1's schematic picture:

    make overload
    make model-records
    make timer-conversion
    make plots schematic-images

The project needs these tools on PATH: `signoff` (the sign-off command, which runs the
benches at each corner, checks the drawn block's DRC, LVS and extraction, and holds
every figure to the specification), ngspice with XSPICE's d_cosim, xschem, Magic,
Netgen and KLayout (which signoff drives for the drawn block), Icarus Verilog, Yosys and
OpenROAD with its flow scripts under $FLOW_HOME, and the sky130A PDK under $PDK_ROOT.
Python needs NumPy and pytest, and the plots need Matplotlib. OA1's schematic picture needs
ImageMagick (magick) to turn xschem's SVG into a PNG. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list,
signoff/pending, which CI prints.

## Sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics: bias, oa1, oa2, cmfb1, cmfb2, cmp, noc, refdrv, trimdac |
| spice/ | hand-written levels above them: int1 (the drawn block), int2, mod, cdc_a, and the chopper block of kit cells |
| layout/ | int1 drawn in Magic Tcl, the picture's script, and the step that joins the extracted fingers |
| rtl/ | the logic (cdc_logic.sv) and its d_cosim wrapper |
| benches/ | ngspice decks, each run by signoff at every corner, with the measurement code and the drivers of the command benches (trim, model, noise, logic, flow) |
| model/ | the Python model of errors (loop.py, parameters.py, records.py), of noise (noise.py), and of the logic (logic.py) |
| flow/ | the logic's settings for the stock OpenROAD flow |
| signoff/ | cdc.toml and int1.toml with their locked limits, crossings.toml, and the pending list |
| tests/ | pytest, its input files (tests/cases), the logic's SystemVerilog benches (tests/logic) and planted faults (tests/faults) |
| doc/ | the datasheet and its plot script, the design review table, the model, the noise bench, the overload cases, the layout of int1, the crossings, and notes on design failures met on the way |

## Run time

Every transient bench of the whole circuit sets `.option xtrtol=7 klu` (benches/harness.sp).
XSPICE devices, here the logic in d_cosim and its bridges, make ngspice lower its
truncation-error tolerance to 1, and `trtol` alone does not raise it again while they
are present. The settings were compared on the mean128 deck at 1.5 pF, on the
schematic netlists of the time (before int1 was drawn), with other runs beside them on
the same 8-core machine.

| ngspice options | Corner | Time points | Rejected | Iterations | CPU s | Corrected mean |
|---|---|---|---|---|---|---|
| defaults (trtol forced to 1) | tt | 72,705 | 20,264 | 294,979 | 932 | -0.000372 |
| KLU | tt | 72,747 | 20,247 | 295,259 | 752 | -0.000375 |
| xtrtol = 7 | tt | 23,144 | 4,155 | 118,230 | 363 | -0.000645 |
| xtrtol = 7 and KLU | tt | 23,229 | 4,201 | 118,848 | 224 | -0.000651 |
| reltol = 1e-4 and KLU (reference) | tt | 173,490 | 52,675 | 608,864 | 1537 | -0.000028 |
| defaults (trtol forced to 1) | slow | 74,718 | 21,294 | 304,259 | 1015 | -0.171128 |
| xtrtol = 7 and KLU | slow | 24,405 | 4,326 | 133,703 | 233 | -0.170950 |
| reltol = 1e-4 and KLU (reference) | slow | 183,203 | 54,846 | 650,273 | 1530 | -0.170922 |

xtrtol = 7 with KLU stays within 0.062% of full scale of the reference at tt and 0.003% at
slow, inside the 0.1% allowed, at a seventh of the reference's CPU time.

The start-up bench is the exception. Its common-mode band of 10 mV is judged on levels that
the switches' charge sets, and at xtrtol = 7 the time steps that the logic's chop edges
leave moved int2's computed common mode in reset by 4 mV: the crossing typical_high_supply
gave 4.115 us with chop_en high, and 2.855 us both with chop_en low and at the reference
tolerance with chop_en high. The start-up decks therefore share a run
(benches/startup_run.sp) at `xtrtol=1 reltol=1e-4`, about 45 to 60 s a run alone, several
times the harness's (failure note "Chopper latches that flipped and raced the logic"). Gear integration, which also kept the chopper's latch from flipping in the
harness's trapezoidal steps, took 1082 s against 607 s for the mean128 deck at tt and
1.5 pF with the chopper, so the harness keeps the trapezoidal rule. The earlier
statement that a trtol of 7 moved the 1.5 pF mean by 0.76% of full scale was not
reproduced. KLU is kept out of the one .noise deck (oa1_noise), where it breaks the
analysis.

The drawn int1 is simulated from its extraction with each transistor's fingers joined
again (layout/merge_fingers.py, `make extracted`), because Magic lists each finger as a
device of its own and ngspice would then evaluate the 22-finger input pair 22 times. The
joined netlist holds 83 transistors where Magic's holds 151, and keeps every extracted
capacitor.

The tables above come from the run of `.ci/run` in a fresh clone of commit ab67c8d with an
empty HOME, on 8 cores with nothing else running beside it. It exited 0 in 1679 s (28
minutes): the cdc rows took 1122 s, the cdc faults 433 s, the crossings 90 s and int1 about
40 s. The table gives each bench's runs in that run, with the wall time of one run while the
others ran beside it, taken from the times of its run folder's files. The trim, model and
noise benches each run two ngspice processes at a time, so the machine held up to 12
simulations on its 8 cores.

| Configuration | Bench | Runs | Wall time of one run |
|---|---|---|---|
| cdc | trim (units, calibration pair, conversion pair) | 3 | 664 to 722 s |
| cdc | convert (3 capacitances) | 3 | 550 to 644 s |
| cdc | flow (the stock OpenROAD flow, once) | 1 | 561 s |
| cdc | noise (four block runs, twelve rest runs of int1, model conversions) | 3 | 319 to 353 s |
| cdc | mean128 (3 capacitances, 4 mismatch samples at 2) | 11 | 156 to 251 s |
| cdc | model (block runs, three 32-cycle transistor runs) | 3 | 201 to 232 s |
| cdc | startup (at the reference tolerance) | 3 | 67 to 104 s |
| cdc | startup_timer (at the reference tolerance) | 3 | 55 to 59 s |
| cdc | noc | 3 | 28 to 41 s |
| cdc | cmp | 3 | 30 to 35 s |
| cdc | bias_start, logic, oa1_loop, oa2_loop, sleep, switch_ron | 1 to 3 each | 1 to 19 s |
| crossings | seven short benches | 6 each | 90 s in all |
| int1 | DRC, LVS, extraction, int1_loop, the layout fault | 3 loop runs | about 40 s in all |

Most of the time goes to the whole-circuit transients: the eleven 128-cycle runs of
mean128, the three conversions of the convert bench and the six trimmed conversions of the
trim bench, all of which the locked rows need, and to the noise bench, whose twelve rest
runs of the chopped int1 take most of its time. The chopper adds about 15% to a
whole-circuit cycle, and the start-up bench runs at the reference tolerance. This run misses
the 25 minutes that CI aims at by 3 minutes, and cutting cycles or their cost stands on the
pending list (finding_t12). The CI run of aaf8d04, with nearly the same benches, took 82 minutes,
so the time varies from run to run by more than the benches explain. No run was made on 2 cores. The whole
run used 11,160 s of CPU (user time) and the cdc runs above add up to about 8,800 s of wall
time, so a 2-core machine would need at least about 93 minutes, close to CI's 120-minute
stop; that was not measured.

## Design notes

The departures from the published stage are a single-ended sensor on half A of a
fully differential loop, one comparator and no cascade, OA1 chopped at fs/2, OA2 planned at 50 dB of gain
(oa2_loop gives 61 to 69 dB over the corners), OA1 with
a Miller stage, and trim banks on the sense node. Some details differ from the
architecture as first reviewed. During reset the integrators short their outputs
together rather than clamping each to vocm, cmfb1 takes its reference from a replica
diode fed by the bias block's third output, both common-mode loops are preset during
reset from a stiffer vocm (cmfb1's preset switches scaled with its preset capacitors), the plate drivers sit beside the drawn int1 rather than
inside it and rest through reset, and the logic raises en_a and rst_i with enable itself.
doc/failures/ holds the cause of each, and of every other design failure met on the way.

OA1 is chopped at fs/2, a departure from the published stage that the noise row needs
(departure D6 of the architecture). Switches at its input pair's gates, at the folding
nodes and at the load drains put the pair, the sinks and the loads inside the chopper,
and the pair shrank to 100 um2 at the same gm. The logic toggles chop once a cycle and hands
it on at the falling clock edge. A small block of kit cells (spice/chopper.sp) takes it
into one latch that opens only in the gap before p1 and turns it into two break-before-make
phase pairs, and holds the chopper still through reset. With chop_en low the chopper stays
straight and the first stage is the published one. The noise bench takes the chopper's
effect from rest runs of the drawn int1: at tt it alternates 0.99 of OA1's error charge, and
the analog share per code is 45.3 aF, against 85.1 aF for the earlier, unchopped OA1 (model).
The project's row noise_analog (at most 33 aF) is still missed, because OA1's thermal noise
stays near 35 aF per code (signoff/pending).

doc/design_review.rst is the review table of the architecture, with the bench or run
that covers each finding. doc/model.md describes the model of errors and its bench,
doc/noise.md the noise bench, whose row is missed at every corner (an estimate from
.noise and kT/C, since ngspice has no periodic noise analysis), and doc/overload.md the
overload cases run outside CI. doc/int1_layout.md describes the drawn block, and
doc/crossings.md the crossing corners.
