# lld_dac layout

The DAC is drawn by layout/lld_dac.tcl, which places the kit's Magic
generators (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, rppd, cap_cmim) and
draws every wire. `make layout` writes build/layout/lld_dac.gds and adds the
EXTBlock that Magic leaves off rppd. The cell measures 225.8 um by 445.5 um
(100 603 um2, the area figure of `signoff run signoff/lld_dac.toml` in the CI
run of commit a18705b), which
misses the target of 50 000 um2 (section 7). Every device size sits in one
table at the top of the script, with the finger widths that the layout
chose and the totals of the schematic.

![lld_dac](lld_dac_layout.png)

## 1 Floorplan

The unit array sits on the vertical axis with the hv row above it and the
periphery below it. The blocks are listed below from top to bottom.

| Block | Contents |
|---|---|
| hv row | Mhv (144 fingers of 56.95 um) and Mreplica_hv (8 of 12.1 um), each in two halves mirrored about the axis, the replica's on the axis, a substrate rail below and above, and in each half of Mhv three substrate ties from rail to rail between its four parts |
| channel | Metal3 tracks joining hv_source and the middles of the groups across the columns |
| unit array | 7 columns by 11 rows of units at 25.6 um by 13.12 um, the replica in the centre, a ring of dummy units |
| first bus | tracks of the cascode gates, mirror_gate, switch_level, replica_top and hv_source from the column lanes, and of the resistor ends |
| resistor row | Rpmos, Rchain_bottom, Rlevel, Rswitch and the ten Rsoft in segments of up to 56 um at a 1.5 um pitch |
| long pull-downs | the long NMOS of the drive gates in a row below their bus and a row above it |
| logic | the NAND and inverter NMOS with bits 0, 1 and seg4's pull-downs, their bus, and above it the logic PMOS in a vdd well and the drive PMOS in a switch_level well |
| turnaround | Mpmos_diode, Mpmos_copy and Mswitch_copy (length 4 um) in one well, their bus, and above it the cascodes, Mlevel_shift and the sink NMOS with Mlevel_hv |

Each periphery bus is a set of Metal3 tracks. A net's track runs only from
its leftmost to its rightmost stub, so nets whose spans do not meet share a
track. The rows below a bus reach it on Metal4 stubs and the rows above it
on Metal2 stubs, which never cross. Join columns on Metal4 at the left edge,
under the array, carry the nets of several buses, the ports and the plates
of the decouplings, and the vdd and vss columns continue up to the hv row.

## 2 Unit array

A unit (lld_dac_unit) places its mirror (4 fingers of 7.75 um by 1 um) left
of its cascode (12 fingers of 7.75 um by 1 um) over the vss band of its row.
The mirror's sources fall to the band on Metal2, the cascode's drains fall
to a lane under the cascode, and both middles rise to a lane over the pair.
The cascode gate and the mirror gate cross the cascode on Metal3 lines. Up to
18 Metal4 lanes run down each column over the cascodes and tap the lines of
their nets through Via3. A dummy unit has the same devices with every strip
and both gates on the band. The replica has the unit's finger counts at
3.75 um (45 um and 15 um, as in the schematic), so it fills the same frame.

The array map is given below with the top row first (B the base, S1 to S7
the segments, 0 and 1 the bits, R the replica, D a dummy).

| Row | -3 | -2 | -1 | 0 | 1 | 2 | 3 |
|---|---|---|---|---|---|---|---|
| 5 | D | D | D | D | D | D | D |
| 4 | D | S6 | S5 | D | S5 | S6 | D |
| 3 | D | S4 | B | B | B | S4 | D |
| 2 | D | B | S3 | S7 | S3 | B | D |
| 1 | D | S2 | S1 | 0 | S1 | S2 | D |
| 0 | D | S7 | 1 | R | 1 | S7 | D |
| -1 | D | S2 | S1 | D | S1 | S2 | D |
| -2 | D | B | S3 | S7 | S3 | B | D |
| -3 | D | S4 | B | B | B | S4 | D |
| -4 | D | S6 | S5 | D | S5 | S6 | D |
| -5 | D | D | D | D | D | D | D |

The base, every segment and bit 1 are symmetric about both axes, so their
centroids fall on the replica. Bit 0 has one unit, which sits above the
replica on the vertical axis with a dummy in the mirrored place. The script
checks the count of every group against the schematic. The 32 dummies of
the ring give every active unit the same neighbours on all four sides.

The middles of a group meet on the channel above the array, and the gates,
mirror_gate and switch_level (the replica's cascode gate) fall to the first
bus. Column 0 also carries replica_hv and replica_top from the replica's hv
device, and hv_source down to the tie. In `make pex` the units of a group
merge into one cascode and one mirror, which gives 100 MOS in all (one of
them the dummies, all terminals on vss).

## 3 hv cascodes

Mhv takes fingers of 56.95 um at 0.6 um, so its 8200.8 um (8200 um in the
schematic) fill the width of the array in two halves of 72 fingers. Each half
is drawn in four parts of 16, 20, 20 and 16 fingers, from the axis outward,
with a substrate tie (pSD Activ with contacts and Metal1, 0.6 um wide) from
the rail below the row to the rail above it in each gap between parts. The
rails alone lie about 30 um from the middle of the fingers, and the kit's
rule LU.b allows no part of N+ Activ more than 20 um from a tie. The end
parts are narrower, as they have a tie on one side only, and their far
edges are the farthest N+ Activ of the cell, 18.0 um from a tie (`make
latchup`). Mreplica_hv keeps the schematic's 12.1 um fingers in two halves
of 4 on the axis, within reach of the rails. Sources fall to lanes under the
row, which the hv_source and replica_hv lanes of the columns tap, and drains
rise to lanes over the row; the lanes of a half run across its gaps. The
isink drains are lifted to Metal5 strips of 20 um under the TopMetal1 straps
of the bypass. The gates take vdd lines on Metal3 at both bar heights to the
vdd column.

## 4 vss sheet and source drop

Each row's vss band (Metal1 to Metal3 stacked, 2 um high, with substrate
ties) is lifted to Metal5 at every unit through 48 Via3 and 48 Via4 cuts.
The Metal5 sheet is one strip over every two rows, split in the middle of a
row, from the left edge to the right edge, and vss is labelled at both ends
so that the top level feeds it from both sides. The drop at code 31 was
estimated in the script with the kit's worst sheet values and 20 ohm a via
cut, solving each strip with its two bands as a ladder. The parts are listed
below.

| Part | Value |
|---|---|
| Metal5 strip, 24.2 um high at 0.103 ohm/sq | 0.0043 ohm/um |
| band | 0.019 ohm/um |
| lift, 48 Via3 and 48 Via4 | 0.83 ohm |
| mirror sources, three Metal2 strips to the band | 0.31 ohm |
| unit sources above the feeds | 0.21 to 0.37 mV |
| replica source above the feeds | 0.28 mV |
| worst unit against the replica | 0.09 mV |

The target is 0.2 mV. At a gm/I near 10 per volt, 0.09 mV moves a unit by
about 0.09 % against the replica. Extraction gives capacitance only, so no
simulated figure includes this drop.

## 5 Capacitors

The 12 bypass plates of 30 um lie over the upper rows of the MIM grid, the last row part-filled with its TopMetal1 sheet ending over its last plate
of the array, on the vss sheet, their upper plates joined on TopMetal1 and
carried up to the isink strips of the hv row by TopMetal1 straps of 20 um. The
other MIMs (Cpmos_gate, the four plates of Cswitch, Csoft_bit0 and
Csoft_bit1) are stacked over the join columns under the array. Each reaches
the column of its lower plate on Metal5 and the column of its upper plate
through a Metal5 island on TopMetal1.

## 6 Sign-off figures

The `signoff run signoff/lld_dac.toml` of the CI run of commit a18705b gave
the results listed below, with every code of all 24 runs solved with no
warning and no transient fallback. The row dac_dnl runs the
dac bench on Magic's extraction with one device a finger, 8 mismatch samples
at each corner, with 100 uA sunk from vbd, en at vdd and isink at 1.0 V.

| Check | Result |
|---|---|
| drc | pass, the kit's KLayout deck |
| latch-up (`make latchup`, same CI run) | every part of N+ Activ in PWell within 18.0 um of a substrate tie, against 20 um (LU.b) |
| lvs | pass |
| pex | pass, 9 501 fF of wiring |
| lld_dac.area_um2 | 100 603 |
| fault seg3_unit_on_seg1_gate | caught by LVS |
| dac.dnl_lsb over 8 samples at typical, slow_cold and fast_hot | 0.011 to 0.034 (slow_cold) |

The limit of dac_dnl is 0.5 LSB. The dac bench keeps 1 pS from every node to
ground for the segmented soft-start rppd, which stands open in
signoff/pending (dac_bench_shunt).

## 7 Area

The target of 50 000 um2 was missed. Three attempts were made while the
schematic was being rebuilt, on a netlist drawn from its plan (the same
units, hv cascodes and turnaround, a placeholder decoder of 64 MOS, and ten
Rsoft of 320 um). They are listed below.

| Attempt | Change | Area (um2) |
|---|---|---|
| 1 | first complete drawing, every periphery net joined at the left edge | 85 790 |
| 2 | logic PMOS above the NMOS bus on Metal2 stubs, so the logic nets need no join column | 76 639 |
| 3 | turnaround in two rows around one bus, join columns under the array, resistors at a 1.5 um pitch | 73 516 |

The schematic then added the long pull-downs of the drive gates (about
290 um of gate length in 22 devices, two more rows), Rsoft of 400 um, and
four more MIM plates, which gave 81 627 um2. The final sizes (Rsoft of
560 um in segments of 56 um, pull-downs of 28 um) gave 99 033 um2, and the
hv cascode's fingers of 56.95 um, 6.95 um taller to make room in the width
for the substrate ties between its parts, the 100 603 um2 above. Attempt 1
is the area
figure of a sign-off run (`--only drc,lvs`), and attempts 2 and 3 are the
bounding box that the script prints, which is the same measure. The array
and the hv row alone take 34 000 um2 (77 sites of 336 um2 and 8300 um of hv
gate at a 0.98 um pitch), the turnaround 4 600 um2 of gate area and the
Rsoft 5 640 um2 of resistor at a 1.5 um pitch, so 50 000 um2 is out of reach
unless the array or the resistors shrink.

## 8 Open items

The soft-start rppd drawn in segments needs the 1 pS shunt of the dac bench
(section 6), and the area misses its target (section 7); both stand in
signoff/pending. The top level
must feed the vss sheet at both ends and take isink from the TopMetal1
straps, because the Metal4 join columns that carry vdd, vbd, en and the code
pins are sized for their small currents only.
