# lld_core layout

The core is drawn by layout/lld_core.tcl, which places the kit's Magic
generators (sg13_lv_nmos, rppd, rsil) and draws every wire. `make layout`
writes build/layout/lld_core.gds and adds the EXTBlock that Magic leaves off
rppd. The cell measures 119.5 um by 346.4 um (41 400 um2, the area figure of
`signoff run signoff/lld_core.toml`). All device sizes sit in one table at the
top of the script.

![lld_core](lld_core_layout.png)

## 1 Floorplan

Every block is centred on one vertical axis. The blocks are listed below from
top to bottom.

| Block | Contents |
|---|---|
| vdd strap | TopMetal1 across the cell, joined to a second strap by TopMetal1 spines at both edges |
| stage 2 loads | RD2 (rsil) over RD3 (rppd) in four columns of halves, P N N P, with the d2 lanes between them and the output lanes below |
| stage 2 pair | M2P and M2N in 6 rows of four 10-finger groups, ABBA over BAAB, a dummy finger at each row end |
| RS2 | four rsil halves, P N N P, between the source lanes and the t2 lane |
| tail 2 | MT2 in 12 rows of 40 fingers, on the axis |
| stage 1 loads | four rppd halves of RD1, P N N P, under the second vdd strap |
| stage 1 pair | M1P and M1N in 2 rows of four 15-finger groups, ABBA over BAAB, with dummies |
| RS1 | four rppd halves, P N N P, between the source lanes and the t1 lane |
| tail 1 | MT1 in 4 rows of 30 fingers, on the axis |

Lanes on Metal3 (and Metal4 and Metal5 where they carry current) run over the
diffusion of each row and take the drain and source strips of their net. The
P nets leave each array on the left and the N nets on the right, in a source
trunk next to the array and a drain trunk beyond it. The stage 2 trunks are
9.5 um (source) and 12 um (drain) wide, in the room that tail 2 leaves beside
the pair, and its drain lanes cross the source trunk on Metal3 and Metal4,
in gaps left in the trunk's Metal4. The P and N lanes swap places from row to
row, so the two sides carry nearly the same wiring (outp 456 fF and outn
452 fF, o1p and o1n 267 fF each, extracted by `signoff extract
signoff/lld_core.toml lld_core`).

Every resistor is drawn as two parallel halves a side, straight and with
equal contacts, in a row of the order P N N P on the axis. A Metal2 stub as
wide as its bar takes each half to the lane of its net beside the row, and
the lanes run out to the trunks. o1p and o1n run down the left and right
edges as mirror images of equal length to the stage 2 gate lanes. A
substrate rail with contacts lies above every row and ends on Metal1 to
Metal3 spines at both edges.

## 2 Strap resistance

Extraction gives capacitance only, so the resistance of the straps is
estimated by hand from the drawn geometry, with the kit's worst sheet values
and 20 ohm for every via cut. The lumped figure puts each strap's current at
its far end. The fed-along figure lets it enter along the lanes and trunks as
the fingers feed it, so a lane and the part of a trunk beside the rows count
a third of their resistance, and the far resistor half carries half the
current. The Gm loss takes 3.7 % an ohm in a stage 2 source path and 1.3 %
an ohm in a stage 1 source path. The estimates per side, for the worse side
where the two differ, are given in the table below.

| Path | Lumped (ohm) | Fed along (ohm) | Gm loss |
|---|---|---|---|
| stage 2 source, fingers to RS2 | 0.57 | 0.38 | 1.4 to 2.1 % |
| stage 2 source, RS2 to the t2 lane | 0.05 | 0.05 | 0.2 % |
| stage 2 drain, fingers to RD3 | 0.78 | 0.51 | none (adds to the 26 ohm load) |
| stage 1 source, fingers to RS1 | 2.4 | 1.5 | 2.0 to 3.1 % |
| stage 1 source, RS1 to the t1 lane | 0.30 | 0.30 | 0.4 % |

Together the source paths cost 3.9 to 5.8 % of Gm, which no simulated figure
includes. Both stage 2 paths still miss the 0.3 ohm target. The parts of the
stage 2 source path are listed below for the P side, whose trunk passes the
N lane of RS2 on its way to the P lane.

| Part | Lumped (ohm) | Fed along (ohm) |
|---|---|---|
| 180 Via2 cuts on the source strips | 0.11 | 0.11 |
| 720 Via1 cuts in the strips | 0.03 | 0.03 |
| 6 row lanes of 31 sq on Metal3 to Metal5 | 0.18 | 0.06 |
| 570 Via3 cuts from the lanes into the trunk | 0.04 | 0.04 |
| trunk of 8.1 sq on three metals, 893 TopVia1 cuts | 0.14 | 0.08 |
| RS2 lane of 1.1 and 1.8 sq on four metals | 0.04 | 0.03 |
| 2 stubs of 240 Via2 cuts | 0.04 | 0.04 |

The strip cuts and the row lanes are set by the finger width. Four lanes
share the 4.8 um band over each row, so a source lane is 1.18 um tall, takes
3 Via2 cuts on each strip and runs 31 squares, and these two parts make
0.20 ohm fed along whatever is done outside the array. The strip cuts, the
Via3 cuts and the RS2 lane and stubs make 0.24 ohm, which leaves 0.06 ohm
for the row lanes and the trunk together, and the row lanes alone take it.
The trunk already fills the room that tail 2 leaves beside the pair. A
second trunk of each net on the far side of the array can save at most the
fed-along lane part, because that room would then hold four narrower trunks
instead of two. The
drain path has the same bound at the strips and lanes (0.25 ohm fed along)
and adds the 51 um run of the output lane to the far P half of RD3.

## 3 Figures

The core bench (core.gm_ms, the row core_gm) comes from
`signoff run signoff/lld_core.toml` on the extracted core and from
`signoff sim signoff/lld_core.toml core --corner NAME --schematic`. The ac
figures of the whole IP come from `signoff sim signoff/dalvcsel.toml ac
--corner NAME`, with and without --schematic, at code 0 and the corner's own
temperature. They are listed below.

| Figure | Corner | Extracted | Schematic |
|---|---|---|---|
| core.gm_ms | typical | 27.93 | 28.16 |
| core.gm_ms | slow_cold | 34.36 | 34.68 |
| core.gm_ms | fast_hot | 22.81 | 22.97 |
| ac.gm_ms | typical | 25.61 | 25.67 |
| ac.f3db_mhz | typical | 667 | 664 |
| ac.rout_ohm | typical | 49.51 | 49.53 |
| ac.gm_ms | slow_hot_low | 18.74 | 18.79 |
| ac.f3db_mhz | slow_hot_low | 740 | 746 |
| ac.rout_ohm | slow_hot_low | 49.48 | 49.53 |
| ac.gm_ms | slow_cold | 31.89 | not run |
| ac.f3db_mhz | slow_cold | 610 | not run |
| ac.gm_ms | fast_hot | 20.75 | not run |
| ac.f3db_mhz | fast_hot | 715 | not run |

The extracted figures take the netlist of `make pex`, with the parallel
fingers merged. Extracted, ac.f3db_mhz is lowest at slow_cold and -40 C
(610 MHz), and ac.rout_ohm spans 38.0 ohm (fast_hot, -40 C) to 62.0 ohm
(slow_cold, 85 C) over the three temperatures of the four corners. DRC, LVS,
extraction, core_gm at the three corners and the planted layout fault
(stage1_drain_net_slip, caught by LVS) pass in the run of lld_core.toml.

## 4 Open items

The stage 2 straps miss the 0.3 ohm target (source path 0.38 ohm and drain
path 0.51 ohm fed along), for the reasons of section 2. The lane of the N
halves lies beyond that of the P halves, so their stubs are a few
micrometres longer (s2p 415 fF against s2n 411 fF).

With the fingers merged the extracted ac.f3db_mhz at typical (667 MHz) lies
above the schematic one (664 MHz), where Magic's netlist with one device a
finger gives about 545 MHz. The merged devices take the kit's multi-finger
parameters, which divide the outer fringe capacitance by ng (see the note on
extracted fingers). The extracted devices also carry pre_layout=0, which
lowers the overlap parameters of the model against the schematic's
pre_layout=1, so the extraction's wiring capacitance is partly offset. How
much of the rest each effect takes was not resolved. The bandwidth is
therefore held on Magic's own netlist as well, by the row core_f3db of the
drawn core.
