# Layout of the first integrator

The first integrator int1 is drawn by layout/int1.tcl in Magic, with the sky130A
device generators for every transistor, poly resistor and MIM capacitor. The drawing
holds exactly the subcircuit int1 of spice/int1.sp with its leaves oa1 and cmfb1.
`make layout` writes build/layout/int1.gds, and `make layout-image` draws
doc/int1_layout.png from it with layout/plot.py.

![int1 as drawn](int1_layout.png)

The block measures 358.7 by 253.6 um, which is 90,963 um2 as signoff reports it
(figure int1.area_um2). That is larger than the planned 200 by 200 um. The wiring
discipline below gives every device terminal a slot of its own, so rows of small
transistors come out wider than their devices. The chopper's twelve switches and the
sinks' common-centroid group widen the rows, the channel holds 35 tracks, and the array's
top-plate lines take 10.4 um gaps between its rows. Compacting the block is left open.

## Floorplan

From the bottom up the block holds these bands.

| Band | Contents |
|---|---|
| vss rail | metal1, joined to the tap ring of every nmos device in the row above |
| nmos row | OA1's nmos devices with its sinks in one common-centroid group, the sense switches and their mirror, the summing-node clamps, the nmos reset short and cmfb1's nmos devices |
| channel | 35 metal4 tracks, the top sixteen for the sensitive nets and OA1's common-mode node with their vss neighbours, one or more nets on each of the others |
| pmos row | OA1's pmos devices with the input pair and the chopper's switches at the centre, the pmos reset short, cmfb1's pmos devices and the replica diode |
| phase lines | a vss shield and the chopper's four phase lines in metal4, above the input pair and its switches |
| vdd rail | metal1, joined to the tap ring of every pmos device in vdd's well |
| capacitor row | OA1's Miller capacitors (two units of 27.6 um each, since the kit's generator draws no side above 30 um) and nulling resistors at the ends, cmfb1's sense, refresh and preset capacitors between them |
| array | 5 rows of 11 units of 0.5 pF, their top-plate lines in the gaps between rows, with the replica row of 7 units above it |

Each device terminal leaves its device on a metal2 bar and drops to the channel on a
vertical metal3 stub. Stubs sit on a grid of 1.4 um, and the grids of the rows above and
below the channel are offset by 0.7 um, so that no two stubs meet. A stub ends with a
via on its net's metal4 track. The capacitor row reaches the channel through free slots
of the pmos row, none of them over the input pair, and the array reaches it on five
metal4 trunks at its left edge, in the order suma, sense, vss, mirror and sumb, which turn
into metal3 feeds through the pmos row.

The channel's top sixteen lines are fixed. From the top they hold a shield, suma, a
shield, sense, the vss track, mirror, a shield, sumb, a shield, the pair gates gatea and
gateb, a shield, then OA1's common-mode node, cmfb_in and cmfb_out, each between shields,
so that every sensitive track has vss on both sides. Each shield is a vss track that rises
from the vss rail at the left edge and reaches as far as the nets beside it. The other
nets take the lines below in the order that layout/int1.tcl lists, outputs last, each on
the highest line where it overlaps no other net, and a net never takes a line beside one
that it is kept apart from. OA1's common-mode node is kept apart from rst, rstbar,
cmfb1's preset lines, en and OA1's enable line, because the step of any of them at the
release of reset would leave charge on the node that shifts the output common mode for
several cycles (failure note "The chopped OA1 missed start-up once drawn"). The build
stops if a net finds no free track.

Transistors with fingers under 0.9 um wide (OA1's bias mirror, its output sinks)
take their gate from the upper pads only, and their drain and gate slots lie right of the
device, so that two thinner bars fit between the gate pads.

Each run of pmos devices with their body on vdd shares one n well. The pair sits in its
own well, tied to the tail through its guard ring. The substrate is tied to vss through
the nmos row's rail, and the nmos switches of the chopper, the replica diode and the poly
resistors in the upper rows take their body from it.

## Chopper

OA1's chopper has three sets of four switches, at the inputs (nmos, 2 by 0.15 um), at
the folding nodes (nmos, 4 by 0.15 um) and at the load drains (pmos, 4 by 0.15 um). They
stand in the pmos row on both sides of the input pair. Half A's six switches, which drive
gatea, casa and upa, are on the left, from the outside in the load, folding and input
switches. Half B's six on the right are their mirror image about the pair's axis, each
switch with its terminals in the reverse order and on half B's nets, so that the straight
input switches of both halves stand next to the pair.

| Position from the pair | Half A, left | Half B, right |
|---|---|---|
| 1 | inp to gatea, chop_straight | inn to gateb, chop_straight |
| 2 | inn to gatea, chop_cross | inp to gateb, chop_cross |
| 3 | folda to casa, chop_straight | foldb to casb, chop_straight |
| 4 | foldb to casa, chop_cross | folda to casb, chop_cross |
| 5 | topa to upa, chop_straight_b | topb to upb, chop_straight_b |
| 6 | topb to upa, chop_cross_b | topa to upb, chop_cross_b |

Each switch's gate leaves its upper pad upward on metal3 to its phase line. The four
phase lines run in metal4 across the top of the switches and of the pair, above a vss
shield line that drops to the channel's vss track through a slot over the pair. No phase
wire enters the channel, so none crosses a summing node (suma, sumb, gatea or gateb), and
no wire runs beside the phase lines but the shield below them.
The switches' other terminals reach the channel on stubs like every other device.

## Array

The interior has 3 rows of 9 units. The table gives it from the top, with IA and IB
for Cint of halves A and B, RA and RB for Cref, OA for Coff on half A, OB for its
balance on half B, and D for a dummy.

| Row | Units |
|---|---|
| 1 | IB IB IA IA IA IA IB IB RA |
| 2 | RB OB OA OA D OB OB OA RB |
| 3 | RA IA IA IB IB IB IB IA IA |

A ring of 28 dummy units surrounds the interior. Every dummy has both plates on vss,
its top plate tied to its bottom plate.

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

Bottom plates join on metal2 lines under the units, one line for each net in each row.
Top plates join on metal5 lines that run in the 10.4 um gaps between the rows, so that no
top-plate line crosses a unit. Each gap holds one half's lines with a vss shield between
them: half B's (mirror and sumb) below row 1 and above row 2, half A's (suma and sense)
above rows 1 and 3. Each unit reaches the line of its net in the gap above or below on a
short metal4 tab, and only Cref A's two tabs pass under the suma line in their gap. A
line ends at its net's last unit, and the shields run the full width. A half turn about
the array's centre takes half A's Cint and Coff units and lines onto half B's Cint and
balance units and lines, so that the two halves see like neighbours. The top plates face
the summing nodes and the sense node, as the schematic orders the capacitor pins.

| Pair of nets | Extracted coupling, fF |
|---|---|
| suma and sense | 8.55 |
| sumb and mirror | 8.35 |
| suma and mirror | 1.14 |
| sumb and sense | 2.44 |
| suma and sumb | 5.97 |
| sense and mirror | 5.15 |

## Matching

- The centroid of every group lies on the centre of the array. Cref's two groups are
  pairs about the centre, so one of them sits on rows 1 and 3, and Coff and its balance
  are triangles about it.
- A half turn about the centre maps half A onto half B, and the dummy ring gives every
  active unit the same outer neighbours.
- The replica sits above the ring, outside the matched array.
- OA1's input pair is one device of 18 fingers of 14 by 0.9 um. Pairs of fingers share
  a drain and follow the order A B B A A B B A, between two dummy fingers tied to the
  tail, so the two halves share one centroid.
- OA1's sinks are one group of ten fingers each, in the order A B B A A B B A A B, with
  dummy fingers at both ends and two inside, since each sink's five finger pairs need them
  to share one centre. The group sits in one tap ring, its dummies' gates on the ring.
  Each finger is 0.68 um wide (W = 6.8 um, L = 6 um), the nearest even split of the
  earlier 6.75 um on the generator's 10 nm grid.
- OA1's pmos loads of the two sides still stand left and right of the pair and its
  chopper. Drawn in common centroid they missed start-up at fast, so they stay open on
  the pending list (finding_t7).
- The sense switches, their mirror and the two clamps stand side by side in one group,
  as do the two join switches.

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd vss en p1 p2 p1e p2e rst rstbar | metal4 | left end of the port's channel track |
| sense ib ibcm vcmi vocm outp outn cmfb_out cmfb_in | metal4 | left end of the port's channel track |
| returna returnb offplate refplate | metal3 | trunks at the right edge of the array |
| chop_straight chop_cross chop_straight_b chop_cross_b | metal4 | left end of the port's phase line, above half A's load switches |

The level above joins returna to outn, returnb to outp and cmfb_out to cmfb_in.

## Results

All figures below come from the run `signoff run signoff/int1.toml` in the CI run of commit ab67c8d, on the
extracted layout, with the array units at 15.32 um and the chopped OA1 netlist in
build/xschem/oa1.spice.

| Check | Result |
|---|---|
| DRC | no violation in the kit's KLayout deck or in Magic's full rules |
| LVS | 124 devices and 26 ports match |
| extraction | capacitance only, 4168 fF of wiring |
| planted fault int1_swapped_cint_unit | caught by LVS |

Density and antenna rules were not run.

The bench benches/int1_loop.sp breaks OA1's differential loop at returna and returnb
and the common-mode loop at cmfb_out and cmfb_in, in the hold (p1) and integrate (p2)
configurations, with int2's sampling capacitors in p1 and the sensor network in p2. It
holds the chopper static in its straight state, chop_straight and chop_cross_b at the
supply and chop_cross and chop_straight_b at 0 V.

| Corner | OA1 margin p1 | OA1 margin p2 | crossing p1 | crossing p2 | common-mode margin p1 | common-mode margin p2 |
|---|---|---|---|---|---|---|
| tt | 73.5 deg | 76.1 deg | 7.5 MHz | 2.8 MHz | 139.3 deg | 126.6 deg |
| slow | 78.3 deg | 85.6 deg | 12.1 MHz | 3.3 MHz | 133.3 deg | 129.3 deg |
| fast | 60.7 deg | 68.1 deg | 6.3 MHz | 2.6 MHz | 143.1 deg | 124.5 deg |

Row int1_pm (at least 55 deg) and row int1_cm_pm (at least 55 deg) are met at every
corner. The fast corner leaves the least margin, 5.7 deg above the limit.

The bench holds rst at vcmi, where the summing-node clamps are just off. Their
subthreshold current is the summing nodes' only path to a dc level, near 1 GOhm at tt,
because both nodes are inside the block. Mismatch and the chopper's switching were not
simulated in this bench. The start-up bench of cdc.toml, whose common-mode band is the
most sensitive figure to the drawing's capacitances, runs the extracted block with the
chopper switching.

## Review findings

Of the layout findings T7 to T10 in the third table of the Design review of the
architecture, three are done and one in part.

| Finding | State |
|---|---|
| T7, OA1's sinks and loads far apart | in part: the sinks are drawn in common centroid in one ring, the loads stay on both sides of the pair (pending, finding_t7) |
| T8, cmfb1's nets over the input pair | done, every slot over the pair is taken before the capacitor row is drawn |
| T9, array straps over other groups' units | done, the top-plate lines run in the gaps between rows |
| T10, channel order | done, lines in the order suma, sense, vss, mirror, sumb with vss beside every sensitive line |
