# lld_core layout

The core is drawn by layout/lld_core.tcl, which places the kit's Magic
generators (sg13_lv_nmos, rppd, rsil) and draws every wire. `make layout`
writes build/layout/lld_core.gds and adds the EXTBlock that Magic leaves off
rppd. The cell measures 119.5 um by 344.2 um (41 131 um2, the area figure of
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
P nets leave each array on the left and the N nets on the right. Stage 1 has
a source trunk next to the array and a drain trunk beyond it. Stage 2 has
one column a side, 23.4 um wide, in the room that tail 2 leaves beside the
pair: the drain trunk runs on Metal3 and Metal4 and the source trunk on
Metal5 and TopMetal1 over it, so no lane crosses a trunk of another net.
Past the row the drain lanes continue on Metal3 and Metal4 and the source
lanes on Metal5. The drain trunk leaves out its Metal3 over the gate lanes
that pass under it. In the stage 2 rows each strip widens to two columns of
Via2 cuts inside its own lane, and the source strips reach 1.7 um below the
diffusion for taller source lanes. The P and N lanes swap places from row to
row, so the two sides carry nearly the same wiring (outp and outn 534 fF,
o1p 278 fF and o1n 276 fF, extracted by `signoff extract
signoff/lld_core.toml lld_core`).

Every resistor is drawn as two parallel halves a side, straight and with
equal contacts, in a row of the order P N N P on the axis. A Metal2 stub as
wide as its bar takes each half to the lane of its net beside the row, and
the lanes run out to the trunks. Under the stubs of RS2, RS1 and the output
side of RD3 a Metal1 stub with its own Via1 array joins the single row of
Via1 cuts in the bar. o1p and o1n run down the left and right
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
current. The metals of a stack count in parallel, and every via array where
the current changes layer counts in series, the row of Via1 cuts in each
resistor bar among them. The Gm loss takes 3.7 % an ohm in a stage 2 source
path and 1.3 % an ohm in a stage 1 source path. The estimates per side, for
the worse side where the two differ, are given in the table below.

| Path | Lumped (ohm) | Fed along (ohm) | Gm loss |
|---|---|---|---|
| stage 2 source, fingers to RS2 | 0.45 | 0.33 | 1.2 to 1.7 % |
| stage 2 source, RS2 to the t2 lane | 0.12 | 0.12 | 0.4 % |
| stage 2 drain, fingers to RD3 | 0.51 | 0.28 | none (adds to the 26 ohm load) |
| stage 1 source, fingers to RS1 | 2.5 | 1.7 | 2.2 to 3.3 % |
| stage 1 source, RS1 to the t1 lane | 0.44 | 0.44 | 0.6 % |

Together the source paths cost 4.4 to 6.0 % of Gm, which no simulated figure
includes. The stage 2 drain path meets the 0.3 ohm target fed along, and the
source path misses it. The parts of the stage 2 source path are listed below
for the P side, whose trunk passes the N lane of RS2 on its way to the P
lane.

| Part | Lumped (ohm) | Fed along (ohm) |
|---|---|---|
| 720 Via1 and 480 Via2 cuts in and on the source strips | 0.070 | 0.070 |
| 6 row lanes of 21.4 sq on Metal3 to Metal5, lifted to Metal5 by 2064 Via3 and 2064 Via4 cuts, 1 um on Metal5 past the row | 0.149 | 0.068 |
| 1998 TopVia1 cuts and the trunk, 2.04 sq on Metal5 and TopMetal1 beside the rows and 0.69 sq on four metals below them | 0.055 | 0.031 |
| s2p lane, 0.72 sq to the near half and 2.62 sq on to the far one on four metals | 0.044 | 0.026 |
| 2 heads of 182 Via1 and 160 Via2 cuts with their Metal1 and Metal2 | 0.137 | 0.137 |

The strips, the row lanes and the heads of RS2 take 0.28 ohm fed along
before any trunk is counted. A strip meets its own lane over 1.2 to 1.7 um
only, because four lanes share each row, and the lanes run the 35.4 um of a
row. A 5 um half of rsil has 12 Via1 cuts in its bar, and the stub arrays
beside them are reached through Metal1, so the 10 um of RS2 bar a side
bounds the heads. The N side has the shorter trunk, but the stubs of its
halves pass 10.6 um under the s2p lane on Metal1 and Metal2 alone, and it
reads 0.44 ohm lumped and 0.33 ohm fed along. Only a wider and longer RS2 of
the same value would shorten the heads. The drain path has the same strip
and lane bound (0.15 ohm fed along), but its trunk beside the rows (0.04
ohm), output lane (0.03 ohm) and RD3 heads (0.05 ohm) leave it under the
target. The attempts are recorded in the note on strap resistance.

## 3 Figures

The extracted figures below come from the CI run of commit edc7773 (`bash
.ci/run` in a fresh clone): core.gm_ms from `signoff run
signoff/lld_core.toml`, on Magic's netlist with one device a finger, and the
ac figures of the whole IP from `signoff run signoff/dalvcsel.toml`, on the
netlist of `make pex` with the parallel fingers merged, at code 0 and the
corner's own temperature. The schematic figures come from `signoff sim` with
--schematic on the same benches, run before the third strap attempt, which
changed no device.

| Figure | Corner | Extracted | Schematic |
|---|---|---|---|
| core.gm_ms | typical | 27.92 | 28.16 |
| core.gm_ms | slow_cold | 34.35 | 34.68 |
| core.gm_ms | fast_hot | 22.80 | 22.97 |
| ac.gm_ms | typical | 25.61 | 25.67 |
| ac.f3db_mhz | typical | 662 | 664 |
| ac.rout_ohm | typical | 49.50 | 49.53 |
| ac.gm_ms | slow_hot_low | 18.74 | 18.79 |
| ac.f3db_mhz | slow_hot_low | 734 | 746 |
| ac.rout_ohm | slow_hot_low | 49.48 | 49.53 |
| ac.gm_ms | slow_cold | 31.88 | not run |
| ac.f3db_mhz | slow_cold | 605 | not run |
| ac.gm_ms | fast_hot | 20.75 | not run |
| ac.f3db_mhz | fast_hot | 710 | not run |

Extracted, ac.f3db_mhz is lowest at slow_cold and -40 C (605 MHz), and
ac.rout_ohm spans 38.0 ohm (fast_hot, -40 C) to 61.9 ohm (slow_cold, 85 C)
over the three temperatures of the five corners. DRC, LVS, extraction,
core_gm and core_f3db at the three corners and the planted layout fault
(stage1_drain_net_slip, caught by LVS) pass in the same run of
lld_core.toml.

## 4 Open items

The stage 2 source path misses the 0.3 ohm target (0.33 ohm fed along), for
the reasons of section 2. The lane of the N halves of RS2 lies beyond that of
the P halves, so their stubs are 10 um longer (s2p 478 fF against s2n
474 fF).

With the fingers merged the extracted ac.f3db_mhz at typical (662 MHz) lies
close to the schematic one (664 MHz), where Magic's netlist with one device a
finger gives about 545 MHz. The merged devices take the kit's multi-finger
parameters, which divide the outer fringe capacitance by ng (see the note on
extracted fingers). The extracted devices also carry pre_layout=0, which
lowers the overlap parameters of the model against the schematic's
pre_layout=1, so the extraction's wiring capacitance is partly offset. How
much of the rest each effect takes was not resolved. The bandwidth is
therefore held on Magic's own netlist as well, by the row core_f3db of the
drawn core.
