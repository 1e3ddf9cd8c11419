# Layout of the first integrator

The first integrator int1 is drawn by layout/int1.tcl in Magic, with the sky130A
device generators for every transistor, poly resistor and MIM capacitor. The drawing
holds exactly the subcircuit int1 of spice/int1.sp with its leaves oa1 and cmfb1.
`make layout` writes build/layout/int1.gds, and `make layout-image` draws
doc/int1_layout.png from it with layout/plot.py.

![int1 as drawn](int1_layout.png)

The block measures 283.9 by 210.4 um, which is 59,728 um2 as signoff reports it
(figure int1.area_um2). That is larger than the planned 200 by 200 um. The wiring
discipline below gives every device terminal a slot of its own, so rows of small
transistors come out wider than their devices. Compacting the rows is left open.

## Floorplan

From the bottom up the block holds these bands.

| Band | Contents |
|---|---|
| vss rail | metal1, joined to the tap ring of every nmos device in the row above |
| nmos row | OA1's nmos devices, the sense switches and their mirror, the summing-node clamps, the nmos reset short and cmfb1's nmos devices |
| channel | 27 metal4 tracks, one or more nets on each |
| pmos row | OA1's pmos devices with the input pair at the centre, the pmos reset short, cmfb1's pmos devices and the replica diode |
| vdd rail | metal1, joined to the tap ring of every pmos device in vdd's well |
| capacitor row | OA1's Miller capacitors (two units of 27.6 um each, since the kit's generator draws no side above 30 um) and nulling resistors at the ends, cmfb1's sense, refresh and preset capacitors between them |
| array | 5 rows of 11 units of 0.5 pF with the replica row of 7 units above it |

Each device terminal leaves its device on a metal2 bar and drops to the channel on a
vertical metal3 stub. Stubs sit on a grid of 1.4 um, and the grids of the rows above and
below the channel are offset by 0.7 um, so that no two stubs meet. A stub ends with a
via on its net's metal4 track. The capacitor row reaches the channel through free slots
of the pmos row, and the array reaches it on five metal4 trunks at its left edge (suma,
sumb, sense, mirror and vss), which turn into metal3 feeds through the pmos row. The
nets take tracks in the order that layout/int1.tcl lists, summing nodes first and outputs
last, each net on the highest track where it overlaps no other net. The build stops if a
net finds no free track.

The pmos devices on each side of the input pair share one n well, tied to vdd. The pair
sits in its own well, tied to the tail through its guard ring. The substrate is tied to
vss through the nmos row's rail, and the replica diode and the poly resistors take their
body from it.

## Array

The interior has 3 rows of 9 units. The table gives it from the top, with IA and IB
for Cint of halves A and B, RA and RB for Cref, OA for Coff on half A, OB for its
balance on half B, and D for a dummy.

| Row | Units |
|---|---|
| 1 | IB IA RB IA OA OB RA IB IA |
| 2 | IB IA IB OB D OA IB IA IB |
| 3 | IA IB RA OA OB IA RB IA IB |

A ring of 28 dummy units surrounds the interior. Every dummy has both plates on vss.

Each unit is drawn at 15.32 by 15.32 um. The kit's model gives it 478.6 fF, and the
extraction adds 21.4 fF between its plates from the top-plate contact, so a unit holds
0.5 pF in every bench that simulates the extracted block (see the note on the array
unit size in doc/failures).

| Group | Units | Top plate | Bottom plate |
|---|---|---|---|
| Cint half A | 8 | suma | returna |
| Cint half B | 8 | sumb | returnb |
| Cref half A | 2 | sense | refplate |
| Cref half B | 2 | mirror | vss |
| Coff | 3 | sense | offplate |
| balance | 3 | mirror | vss |
| replica | 7 | mirror | vss |

Top plates join on metal5 lines over the units and bottom plates on metal2 lines under
them, one line for each net in each row. The top plates face the summing nodes and the
sense node, as the schematic orders the capacitor pins.

## Matching

- The centroid of every group lies on the centre of the array. The two-unit groups
  are pairs about the centre, and Coff and its balance are triangles about it.
- Units of half A and half B alternate along each row, and the dummy ring gives every
  active unit the same neighbours.
- The replica sits above the ring, outside the matched array.
- OA1's input pair is one device of 22 fingers of 25 by 2 um. Pairs of fingers share a
  drain and follow the order A B B A A B B A A B, between two dummy fingers tied to the
  tail. The two halves' centroids are 0.2 finger pairs apart, because five pairs a
  side cannot share a centre.
- OA1's pmos cascodes and loads of the two sides stand next to the pair, one side
  left and one right, and its nmos sinks and cascodes are mirrored about their common
  centre in the nmos row.
- The sense switches, their mirror and the two clamps stand side by side in one group,
  as do the two join switches.

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd vss en p1 p2 p1e p2e rst rstbar | metal4 | left end of the port's channel track |
| sense ib ibcm vcmi vocm outp outn cmfb_out cmfb_in | metal4 | left end of the port's channel track |
| returna returnb offplate refplate | metal3 | trunks at the right edge of the array |

The level above joins returna to outn, returnb to outp and cmfb_out to cmfb_in.

## Results

All figures below come from the run `signoff run signoff/int1.toml` on the extracted
layout, in build/signoff/int1, with the array units at 15.32 um, made by the CI run whose
figures the README gives.

| Check | Result |
|---|---|
| DRC | no violation in the kit's KLayout deck or in Magic's full rules |
| LVS | 112 devices and 22 ports match |
| extraction | capacitance only, 4167 fF of wiring |
| planted fault int1_swapped_cint_unit | caught by LVS |

Density and antenna rules were not run.

The bench benches/int1_loop.sp breaks OA1's differential loop at returna and returnb
and the common-mode loop at cmfb_out and cmfb_in, in the hold (p1) and integrate (p2)
configurations, with int2's sampling capacitors in p1 and the sensor network in p2.

| Corner | OA1 margin p1 | OA1 margin p2 | crossing p1 | crossing p2 | common-mode margin p1 | common-mode margin p2 |
|---|---|---|---|---|---|---|
| tt | 72.1 deg | 82.2 deg | 5.7 MHz | 2.5 MHz | 127.3 deg | 130.0 deg |
| slow | 68.4 deg | 92.2 deg | 9.7 MHz | 3.2 MHz | 121.5 deg | 129.8 deg |
| fast | 62.6 deg | 73.4 deg | 4.5 MHz | 2.2 MHz | 132.8 deg | 128.0 deg |

Row int1_pm (at least 55 deg) and row int1_cm_pm (at least 55 deg) are met at every
corner. The fast corner leaves the least margin, 7.6 deg above the limit. The operating
point agrees with a 2 us transient from it within 0.01 mV.

The bench holds rst at vcmi, where the summing-node clamps are just off. Their
subthreshold current is the summing nodes' only path to a dc level, near 1 GOhm at tt,
because both nodes are inside the block. Mismatch was not simulated.
