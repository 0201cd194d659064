# lld_dac layout

The DAC is drawn by layout/lld_dac.tcl, which places the kit's Magic
generators (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, rppd, cap_cmim) and
draws every wire. `make layout` writes build/layout/lld_dac.gds and adds the
EXTBlock that Magic leaves off rppd. The cell measures 242.8 um by 667.8 um
(162 160 um2, the area figure of `signoff run signoff/lld_dac.toml`).

![lld_dac](lld_dac_layout.png)

## 1 Floorplan

The array of current units sits on the vertical axis, with the hv cascodes
above it and the rest of the circuit below it. The blocks are listed below
from top to bottom.

| Block | Contents |
|---|---|
| hv rows | three rows of sg13_hv_nmos cascodes, each device in two halves mirrored about the vertical axis, a substrate rail below and above each row |
| isink plate | Metal5 strips over the hv rows, joined by TopMetal1 straps to the plates of the bypass |
| unit array | 7 columns by 11 rows of units at a pitch of 21.6 um, the replica in the centre and a ring of dummies, a routing channel above every row |
| MIMs | bypass (30 plates of 30 um), soft starts (6 rows of 4 plates of 26 um) and the turnaround decoupling (20 um) over the array, on the vss sheet |
| resistor row | Rpmos, Rchain_bottom, Rlevel in segments of 32 um and the six Rsoft in ten segments of 32 um, each under the first bus |
| NMOS row | the sink devices, Mlevel_switch, the NAND and inverter NMOS of the code gates, Mlevel_hv, and the code-gate PMOS in an nwell at its right end |
| PMOS row | the turnaround (16 fingers of 25 um) and Mlevel_shift in one nwell with tie rails above and below |

Beside the array, Metal4 trunks run vertically: the seven drain nets
(replica_hv, base_hv, bit0_hv to bit4_hv), replica_top, vdd, vss and
pmos_gate on the left, and the seven switch-gate nets (en for the replica,
base_gate, bit0_gate to bit4_gate), cascode_gate, mirror_gate, replica_top
and vss on the right. Each periphery row has a bus of Metal3 tracks above it,
every device terminal rises to its track on a Metal4 stub, and Metal4 columns
left of the rows join the tracks of one net in several buses. Every port is
labelled in the top cell: vss on the Metal5 sheet (also marked on its right
bridge), isink on TopMetal1, and vdd, vbd, en and code4 to code0 on their
join columns.

## 2 Unit array

A unit (lld_dac_leg) stacks its switch (8 fingers of 5 um by 0.13 um), mirror
(8 of 7.75 um by 2 um) and cascode (12 of 7.75 um by 1 um) in one column over
a vss band. The strips of each device rise or fall on Metal2 to Metal3 lanes
shared with the next device, so the inner nodes stay within the unit. The
gates of the mirrors and cascodes leave on Metal4 lines across the row, and
the switch gate and the drain reach the channels below and above the row on
Metal4 stubs. A dummy unit has the same devices with every strip and gate on
vss. The replica has the same frame with its own devices (6 fingers of
7.5 um by 1 um, 4 of 7.5 um by 2 um, 5 of 3.87 um by 0.13 um).

The array map is given below, with the top row first (B base, 0 to 4 the
bits, R the replica, D a dummy).

| Row | -3 | -2 | -1 | 0 | 1 | 2 | 3 |
|---|---|---|---|---|---|---|---|
| 5 | D | D | D | D | D | D | D |
| 4 | D | 3 | 4 | D | 4 | 3 | D |
| 3 | D | 4 | B | 2 | B | 4 | D |
| 2 | D | B | 4 | 2 | 4 | B | D |
| 1 | D | 4 | 3 | 0 | 3 | 4 | D |
| 0 | D | B | 1 | R | 1 | B | D |
| -1 | D | 4 | 3 | D | 3 | 4 | D |
| -2 | D | B | 4 | 2 | 4 | B | D |
| -3 | D | 4 | B | 2 | B | 4 | D |
| -4 | D | 3 | 4 | D | 4 | 3 | D |
| -5 | D | D | D | D | D | D | D |

Bit 4 (16 units), bit 3 (8), bit 2 (4), bit 1 (2) and the base (10) are each
symmetric about both axes, so their centroids fall on the replica. Bit 0 has
one unit, which cannot be, so it sits next to the replica on the vertical
axis (row 1) with a dummy in the mirrored place (row -1). The script checks
the count of every group against the schematic. The outer ring of 32 dummies
gives every active unit the same neighbours on all four sides.

## 3 hv cascodes

The hv cascodes keep 20 um fingers at 0.6 um, the replica's 12.1 um, and each
is split into two halves of equal fingers placed at mirrored positions about
the vertical axis. The rows hold, from the axis outward, bit 0, bit 1, bit 2,
bit 3 and the replica in the first row, bit 4 in the second and the base in
the third. Source lanes run below each row into channels that reach the
left drain trunks, drain lanes above each row rise to the isink plate, and
the gates take a vdd line on Metal3 across the row. The replica's drain lane
runs out to the replica_top trunks on both sides instead.

## 4 vss sheet and source drop

The units' sources reach vss through their switches, and each vss band is
lifted to a Metal5 sheet of strips 28 um wide at a 30 um pitch. The strips
run from the left margin, where vss is labelled, to bridges over the right
trunks, so the top level can feed them from both sides. The drop is
estimated in the script with the kit's worst sheet values and 20 ohm a via
cut, at code 31 (all units on), as listed in the table below.

| Part | Drop |
|---|---|
| along a strip, the outer unit of a row of 5 units against the centre of its row (21.6 um steps, 0.0037 ohm/um) | 0.03 mV |
| row currents of 0.87 to 0.97 mA over the common path to the feeds (0.13 mV at most) | 0.01 mV |
| band to sheet, 126 Via3 and 126 Via4 cuts a unit, 193.5 uA against the replica's 93.75 uA | 0.03 mV |
| worst unit against the replica | 0.07 mV |

The target is 0.2 mV. At a gm/I near 10 per volt, 0.07 mV moves a unit by
about 0.07 % against the replica. The plates of the MIMs join the strips over
rows 0 to 8 of the MIM grid, which spreads the row currents further.
Extraction gives capacitance only, so no simulated figure includes this drop.

## 5 Capacitors

The MIMs lie on a grid of 32 um over the array. The bypass plates take the
left two columns of rows 0 to 5 and all of rows 6 to 8, their upper plates
joined on TopMetal1 and carried up to the isink plate by five straps of
20 um. Each soft start takes one row of four plates in columns 2 to 5, and
its TopMetal1 runs right to the trunk of its gate net. The turnaround
decoupling lies left of the array in row 9, where the vss strips leave room
for its lower plate, which reaches the pmos_gate trunk on Metal5, while its
upper plate reaches the vdd trunk on TopMetal1. Metal5 and TopMetal1 wider
than 30 um need slits unless a MIM covers them, which is why the sheet and
the plate are strips.

## 6 Sign-off figures

`signoff run signoff/lld_dac.toml -j 2` at commit 6e576e1 ended SIGNOFF PASS
in 11 min 13 s of wall time on two cores: DRC (the kit's KLayout deck, 34 s),
LVS, extraction, the row dac_dnl and the planted layout fault
bit4_unit_on_bit3_gate, which LVS caught. The row runs the dac bench on
Magic's extraction with one device a finger, 8 mismatch samples at each of
the three corners, with 100 uA sunk from vbd, en at vdd and isink held at
1.0 V. The figures of those runs are given in the table below.

| Corner | dac.dnl_lsb | dac.inl_lsb | LSB (mA) | code 0 (mA) | code 21 (mA) | code 31 (mA) |
|---|---|---|---|---|---|---|
| typical | 0.007 to 0.022 | 0.006 to 0.012 | 0.196 to 0.198 | 1.960 to 1.980 | 6.079 to 6.134 | 8.040 to 8.109 |
| slow_cold | 0.010 to 0.029 | 0.006 to 0.015 | 0.197 to 0.199 | 1.965 to 1.988 | 6.095 to 6.157 | 8.061 to 8.142 |
| fast_hot | 0.004 to 0.013 | 0.004 to 0.013 | 0.196 to 0.197 | 1.960 to 1.977 | 6.071 to 6.120 | 8.030 to 8.091 |

The limit of dac_dnl is 0.5 LSB. The whole IP was also simulated once with
this DAC extracted (`make pex`, parallel fingers merged) in place of its
schematic, at typical with no mismatch, against the schematic at the same
commit 6e576e1, with the trim bench's wider singular-matrix pattern and the
loop bench's break found by its nets in a working copy of both scripts (see
the note on the two-node singular warning). Both changes are now in the
scripts, the whole IP simulates this DAC extracted in every bench, and the
figures of the CI run are in the README. The soft-start resistors were
shortened after these runs (note on the power-down off time).

| Figure | Extracted DAC | Schematic DAC |
|---|---|---|
| trim.code | 20 | 20 |
| trim.error_pct | 1.81 | 1.54 |
| trim.untrimmed_error_pct | 2.49 | 2.76 |
| trim.i_code0_ma | 1.973 | 1.978 |
| trim.i_code31_ma | 8.081 | 8.103 |
| trim.step_min_ma, step_max_ma | 0.1958, 0.1973 | 0.1963, 0.1978 |
| trim.replica_vds_mv | 398.9 | 398.7 |
| loop.phase_margin_deg | 91.2 | 95.4 |
| loop.ugf_mhz | 4.37 | 4.74 |
| trim bench wall time, one core | 94 s | 40 s |

## 7 Open items

Extraction gives capacitance only, so the drop of section 4 and the
resistance of the trunks and buses are not simulated. The top level must
feed the vss sheet at its left margin and at the bridges over the right
trunks, and take isink from the TopMetal1 straps, because the Metal4 join
columns that carry vdd, vbd, en and the code pins are sized for their small
currents only.
