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
  |      | phases | en_a    | rst_i                | bit
  |   +--v--------v--+                             |
  |   |     bias     | ib, vcmi, vocm              |
  |   +--------------+                             |
 drv <-[refdrv]                                    |
 sense -> S -> [ int1: OA1, cmfb1, switches, MIM ] -> [ int2: OA2 ] -> [ cmp ]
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
.noise and block runs of the schematics at each corner. The model's agreement row compares
the model, fed by block runs and by the extracted int1's capacitances, with short
transistor runs of the whole circuit. The logic's rows come from Icarus and from the
routed block of the stock flow. Worst is the figure nearest to or furthest past its limit
over the corners, capacitances and mismatch samples, and Least and Greatest give its range.
The last ten rows are the project's own, from the block budgets.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| corrected 128-cycle mean against (Cx - 1.5 pF)/1 pF at 1.0, 1.5 and 2.0 pF, no trim | at most 2 | 0.31772 | % FS | tt cx=1.0p | 0.21909 | 0.31772 | met on the schematic |
| the same mean with fixed-seed mismatch at 1.0 and 2.0 pF, every sample | at most 2 | 0.58668 | % FS | tt cx=2.0p sample 2 | 0.088913 | 0.58668 | met on the schematic |
| corrected 128-cycle mean at 1.0 and 2.0 pF after the two-point trim, extracted first integrator | at most 4 | 1.0684 | % FS | fast | 0.301 | 1.0684 | met on the schematic |
| offset at 1.5 pF before any trim (reported) | no limit | 0.21733 | % FS | tt | -16.252 | 19.84 | measured on the schematic (stretch) |
| gain error before any trim (reported) | no limit | -0.20388 | % | tt | -11.06 | 12.551 | measured on the schematic (stretch) |
| 16-bit code against 32768*(Cx - 1.5 pF)/1 pF, whole circuit with its logic, no trim | at most 2 | 0.29907 | % FS | tt cx=1.0p | 0.26245 | 0.29907 | met on the schematic |
| 16-bit code at 1.0 and 2.0 pF after the two-point trim, whole circuit with its logic | at most 4 | 0.65918 | % FS | fast | 0.29907 | 0.65918 | met on the schematic |
| data-ready after enable (enable raised just before a clock edge) | at most 261 | 260.06 | us | tt cx=1.0p | 260.06 | 260.06 | met on the schematic |
| analog supply current 10 us after data-ready | at most 0.5 | 0.0011227 | uA | tt cx=1.5p | 0.0010769 | 0.0011227 | met on the schematic |
| active analog supply current, mean over the counted cycles | at most 160 | 151.77 | uA | tt cx=2.0p | 151.63 | 151.77 | met on the schematic |
| powered-down analog supply current at fast, 1.98 V, 85 C | at most 0.5 | 0.015639 | uA | fast | 0.015639 | 0.015639 | met on the schematic |
| logic leakage from the routed netlist at the kit's hottest fast Liberty corner, ff 1.95 V 100 C (reported) | no limit | 28200 | nW | tt | 28200 | 28200 | measured (stretch) |
| from enable with all nodes at 0 V: bias currents within 2% of final and integrators reset | at most 4 | 3.365 | us | slow | 2.645 | 3.365 | met on the schematic |
| stretch: settling within 1.5 us | at most 1.5 | 3.365 | us | slow | 2.645 | 3.365 | missed on the schematic (stretch) |
| OA1 phase margin with its switched-capacitor load, worse of the two phases | at least 55 | 65.056 | deg | slow | 65.056 | 75.796 | met on the schematic |
| OA2 phase margin with its switched-capacitor load, worse of the two phases | at least 55 | 78.744 | deg | fast | 78.744 | 79.195 | met on the schematic |
| noise per code (model: OA1 .noise and switch kT/C, with quantization and rounding) | at most 40 | 102.16 | aF rms | tt | 98.948 | 102.16 | missed on the schematic |
| stretch: noise per code | at most 15 | 102.16 | aF rms | tt | 98.948 | 102.16 | missed on the schematic (stretch) |
| model's corrected mean against the transistors at 1.0, 1.5 and 2.0 pF | at most 1 | 0.5672 | % FS | fast | 0.13567 | 0.5672 | met on the schematic |
| self-checking bench around the model and reset test in Icarus | at most 0 | 0 | failures | tt | 0 | 0 | met |
| routed with the kit's stock OpenROAD flow: DRC and routing violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 766.26 | ns | tt | 766.26 | 766.26 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.2229 | ns | tt | 0.2229 | 0.2229 | met |
| S reset and S-to-summing-node switch at vcmi, nfet_01v8 W=4 (finding R8) | at most 1000 | 297.45 | Ohm | slow | 252.19 | 297.45 | met on the schematic |
| lvt switch at vocm, W=2: int2 sampling (0.5 pF settles to 0.01% within 100 ns) and CMFB refresh (finding R8) | at most 20000 | 13179 | Ohm | slow | 1107.1 | 13179 | met on the schematic |
| refdrv pulls a 2 pF plate through 1 kOhm to within 0.01% of vref | at most 100 | 47.336 | ns | slow | 32.787 | 47.336 | met on the schematic |
| refdrv pulls a 2 pF plate through 1 kOhm to 0 V, within 0.01% of vref | at most 100 | 21.52 | ns | slow | 21.212 | 21.52 | met on the schematic |
| smallest gap between the phases | at least 3 | 5.811 | ns | fast | 5.811 | 10.837 | met on the schematic |
| largest gap between the phases | at most 25 | 15.451 | ns | slow | 8.371 | 15.451 | met on the schematic |
| bias currents and references within 2% of final from every node at 0 V | at most 2 | 1.3519 | us | slow | 0.76746 | 1.3519 | met on the schematic |
| OA1's common-mode loop through cmfb1, worse of the two phases | at least 55 | 120.06 | deg | slow | 120.06 | 126.67 | met on the schematic |
| OA2's common-mode loop through cmfb2, worse of the two phases | at least 55 | 77.488 | deg | fast | 77.488 | 79.036 | met on the schematic |
| clock to output for a 1 mV input of either sign | at most 20 | 3.074 | ns | slow | 1.4468 | 3.074 | met on the schematic |

A row that is not met stands in signoff/pending with its reason. The noise row is missed
at every corner, at 98.9 to 102.2 aF per code against 40 aF, after three recorded attempts
on OA1 that reached about 74 aF on the schematic (doc/failures/noise.md). Most of the
analog share is OA1's sink noise, and the loop's limit cycles alone keep the code's rms
above 50 aF at this leakage, so meeting the row needs a change of the architecture. The
trimmed 16-bit codes of row convert_corners come from the trim bench's full conversions,
and the untrimmed ones of row convert_typ from the convert bench, which runs a whole
conversion from enable with the logic in d_cosim and reads the code and data-ready from
its outputs.

The planted faults of this configuration were each caught in the CI run of bd368cd:
oa1_small_miller (OA1's Miller capacitors a tenth of their size) by row oa1_pm,
bank_plates_on_level (a wiring slip in the offset bank, which moves the transistors' mean
and not the model's) by row model_agree, and logic_wrap (a code that wraps instead of
saturating) by row logic_bench. The fault oa1_short_pair, aimed at the noise row, waits
on the pending list until that row is met.

The drawn int1 is judged on its own by `signoff run signoff/int1.toml`. Its figures below come from
the same CI run:
zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, a
capacitance extraction with 4167 fF of wiring, and an area of 59,728 um2. Its locked row
and the project's common-mode row, on the extracted netlist:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OA1 phase margin with its switched-capacitor load on the drawn and extracted first integrator, worse of the two phases | at least 55 | 62.558 | deg | fast | 62.558 | 72.131 | met |
| common-mode loop phase margin through cmfb1 on the drawn and extracted first integrator, worse of the two phases | at least 55 | 121.52 | deg | slow | 121.52 | 127.97 | met |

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
linearity, offset and gain before trim and code noise (doc/model.md, doc/noise.md),
and the datasheet's plots and OA1's schematic picture:

    make overload
    make model-records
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
| spice/ | hand-written levels above them: int1 (the drawn block), int2, mod, cdc_a |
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
slow, inside the 0.1% allowed, at a seventh of the reference's CPU time. The earlier
statement that a trtol of 7 moved the 1.5 pF mean by 0.76% of full scale was not
reproduced. KLU is kept out of the one .noise deck (oa1_noise), where it breaks the
analysis.

The drawn int1 is simulated from its extraction with each transistor's fingers joined
again (layout/merge_fingers.py, `make extracted`), because Magic lists each finger as a
device of its own and ngspice would then evaluate the 22-finger input pair 22 times. The
joined netlist holds 70 transistors where Magic's holds 131, and keeps every extracted
capacitor.

The tables above come from the run of `.ci/run` in a fresh clone of commit bd368cd with an
empty HOME, on 8 cores with nothing else running beside it. It exited 0 in 2713 s
(45.2 minutes), against the 30 minutes that CI aims at, so that aim is missed. Its cdc rows
took 2049 s and the cdc faults 498 s. The table gives each bench's runs in that run, with
the wall time of one run while the others ran beside it. The trim, model and noise benches
each run two ngspice processes at a time, so the machine held up to 12 simulations on its 8
cores, and a run's CPU time under that load came to about twice its time alone (the convert
bench at 1.0 pF took 526 s of CPU with four other runs beside it and about 1050 s in CI).

| Configuration | Bench | Runs | Wall time of one run |
|---|---|---|---|
| cdc | mean128 (3 capacitances, 4 mismatch samples at 2) | 11 | 286 to 554 s |
| cdc | trim (units, calibration pair, conversion pair) | 3 | 1440 to 1506 s |
| cdc | convert (3 capacitances) | 3 | 1144 to 1339 s |
| cdc | model (block runs, three 32-cycle transistor runs) | 3 | 313 to 350 s |
| cdc | noise (four block runs, model conversions) | 3 | 109 to 167 s |
| cdc | flow (the stock OpenROAD flow, once) | 1 | 876 s |
| cdc | startup | 3 | 69 to 81 s |
| cdc | noc | 3 | 51 to 57 s |
| cdc | cmp | 3 | 46 to 65 s |
| cdc | bias_start, logic, oa1_loop, oa2_loop, sleep, switch_ron | 1 to 3 each | 1 to 26 s |
| crossings | seven short benches | 6 each | 115 s in all |
| int1 | DRC, LVS, extraction, int1_loop, the layout fault | 3 loop runs | 53 s in all |

Most of the time goes to the whole-circuit transients: the eleven 128-cycle runs of
mean128, the three conversions of the convert bench and the six trimmed conversions of the
trim bench, all of which the locked rows need. No run was made on 2 cores. The runs above
add up to about 15,400 s of wall time under full load, and a run with few others beside it
takes about half as long, so a 2-core machine should need roughly 70 to 80 minutes,
inside CI's 120-minute stop.

## Design notes

The departures from the published stage are a single-ended sensor on half A of a
fully differential loop, one comparator and no cascade, OA2 planned at 50 dB of gain
(oa2_loop gives 61 to 69 dB over the corners), OA1 with
a Miller stage, and trim banks on the sense node. Some details differ from the
architecture as first reviewed. During reset the integrators short their outputs
together rather than clamping each to vocm, cmfb1 takes its reference from a replica
diode fed by the bias block's third output, both common-mode loops are preset during
reset from a stiffer vocm (cmfb1's preset switches scaled with its preset capacitors), and the plate drivers sit beside the drawn int1 rather than
inside it. doc/failures/ holds the cause of each, and of every other design failure
met on the way.

OA1 chopped at fs/2 was designed and drawn: switches at its input pair's gates, at the
folding nodes and at the load drains, so that the pair, the sinks and the loads sit inside
the chopper, a pair of 100 um2, and a small block of kit cells that moves the logic's chop bit
into the gap before p1. In its trial the noise bench's analog share fell from 85.1 to 42.9 aF
per code at tt (model), but the drawn block missed the start-up row at fast, so the chopped
circuit is not in this version and stands on the pending list with its cause
(doc/failures/chopper-start-up.md). The logic already has the register bit chop_en and
toggles its chop output, which the analog part leaves unconnected.

doc/design_review.rst is the review table of the architecture, with the bench or run
that covers each finding. doc/model.md describes the model of errors and its bench,
doc/noise.md the noise bench, whose row is missed at every corner (an estimate from
.noise and kT/C, since ngspice has no periodic noise analysis), and doc/overload.md the
overload cases run outside CI. doc/int1_layout.md describes the drawn block, and
doc/crossings.md the crossing corners.
