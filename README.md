# meirin-cap

meirin-cap is a capacitance-to-digital front end for humidity and touch sensing in a
SKY130 microcontroller. A timer raises enable, and 261 cycles of the 1 MHz clock later
the IP presents a 16-bit two's-complement code for a 1.0 to 2.0 pF sensor and powers
its analog part down:

    code = round(32768 (Cx - 1.5 pF) / 1 pF), one LSB = 30.5 aF

The converter is a fully differential second-order switched-capacitor sigma-delta
modulator, the first stage of the published 2-1-1 cascade (weights g1 = g1' = 0.25,
g2 = 1, g2' = 0.5, noise transfer (1 - z^-1)^2), followed by a wake counter and a sinc3
decimator (D = 86, 256 taps) in SystemVerilog. The sensor's sense plate sits at the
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

## Results

Every figure below comes from one `signoff run signoff/cdc.toml` of this tree, on
the schematic netlists at the typical, slow and fast corners (tt, 1.8 V, 27 C; ss,
1.62 V, -40 C with resistors and capacitors high; ff, 1.98 V, 85 C with resistors and
capacitors low). The first integrator is not drawn yet, so no figure comes from an
extracted layout, and none comes from the model, which is not built yet. Worst is the
figure furthest from its limit over the corners and capacitances, Least and Greatest
its range.

RESULTS_TABLE

A row that is not met stands in signoff/pending with its reason. The untrimmed means
at slow and fast move with the MIM capacitance, as the plan expects, and the two-point
trim that corrects them is not built yet.

## Use

A typical conversion's bitstream mean at one capacitance, on transistors at the
typical corner:

    make run CX=1.5p

The whole check, as CI runs it (netlists from the xschem sources, the logic, the
Python tests, then every sign-off configuration):

    make check

The project needs these tools on PATH: `signoff` (the sign-off command, which runs the
benches at each corner and holds every figure to the specification), ngspice with
XSPICE's d_cosim, xschem, Icarus Verilog, and the sky130A PDK under $PDK_ROOT. Python
needs NumPy and pytest. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list,
signoff/pending, which CI prints.

## Sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics: bias, oa1, oa2, cmfb1, cmfb2, cmp, noc, refdrv, trimdac |
| spice/ | hand-written levels above them: int1, int2, mod, cdc_a |
| rtl/ | the logic (cdc_logic.sv) and its d_cosim wrapper |
| benches/ | ngspice decks, each run by signoff at every corner |
| model/ | measurement code for the benches, the trim bench |
| signoff/ | cdc.toml, the locked limits cdc.limits.toml, and the pending list |
| tests/ | pytest, planted faults (tests/faults) and test inputs (tests/cases) |
| doc/ | the design review table and notes on design failures met on the way |

## Run time

One 128-cycle run of the whole circuit (mean128 at tt, 1.5 pF, 134 us of simulated
time) took 508 s of CPU on one core, against the plan's 2 minutes. ngspice lowers its
truncation-error tolerance trtol from 7 to 1 whenever XSPICE devices (here the logic in
d_cosim and its bridges) are present. Raising it back to 7 halved the run time, but
moved the corrected mean at 1.5 pF by 0.76% of full scale, while a run with reltol
tightened to 1e-4 moved it by 0.025%. The benches therefore keep ngspice's defaults.

CI_TIME

## Design notes

The plan's departures from the published stage (a single-ended sensor on half A of a
fully differential loop, one comparator and no cascade, OA2 at 50 dB, OA1 with a
Miller stage, trim banks on the sense node) stand as planned. Two details differ from
the plan's block table. During reset the integrators short their outputs together
rather than clamping each to vocm, and cmfb1 takes its reference from a replica diode
fed by the bias block's third output. doc/failures/ holds the cause of each, and of
every other design failure met on the way. doc/design_review.rst is the review table
of the plan, with the bench or run that covers each finding.
