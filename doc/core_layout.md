# lld_core layout

The core is drawn by layout/lld_core.tcl, which places the kit's Magic
generators (sg13_lv_nmos, rppd, rsil) and draws every wire. `make layout`
writes build/layout/lld_core.gds and adds the EXTBlock that Magic leaves off
rppd. The cell measures 119.5 um by 311.4 um (37 217 um2, the area figure of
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
trunk next to the array and a drain trunk beyond it. The P and N lanes swap
places from row to row, so the two sides carry nearly the same wiring (outp
406 fF and outn 401 fF, o1p and o1n 262 fF each, extracted).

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
its far end, and the distributed one lets it enter along the lanes and trunks
as the fingers feed it. The Gm loss takes 3.7 % an ohm in a stage 2 source
path and 1.3 % an ohm in a stage 1 source path. The estimates per side are
given in the table below.

| Path | Lumped (ohm) | Distributed (ohm) | Gm loss |
|---|---|---|---|
| stage 2 source, fingers to RS2 | 0.86 | 0.60 | 2.2 to 3.2 % |
| stage 2 source, RS2 to the t2 lane | 0.20 | 0.20 | 0.7 % |
| stage 2 drain, fingers to RD3 | 1.09 | 0.67 | none (adds to the 26 ohm load) |
| stage 1 source, fingers to RS1 | 2.4 | 1.5 | 2.0 to 3.1 % |
| stage 1 source, RS1 to the t1 lane | 0.30 | 0.30 | 0.4 % |

Together the source paths cost 5.3 to 7.4 % of Gm, which no simulated figure
includes. Both stage 2 paths miss the 0.3 ohm target by two to three times.
The via cuts on the finger strips (0.11 to 0.14 ohm), the lanes over the rows
and the lanes that reach the far resistor halves take most of it. The
interleaved resistors cost about 0.2 ohm more in each stage 2 path than
single resistors beside the trunks did.

## 3 Figures

The core bench (core.gm_ms, the row core_gm) comes from
`signoff run signoff/lld_core.toml` on the extracted core and from
`signoff sim signoff/lld_core.toml core --corner NAME --schematic`. The ac
figures of the whole IP come from `signoff sim signoff/dalvcsel.toml ac
--corner NAME`, with and without --schematic, at code 0 and the corner's own
temperature. They are listed below.

| Figure | Corner | Extracted | Schematic |
|---|---|---|---|
| core.gm_ms | typical | 26.56 | 26.77 |
| core.gm_ms | slow_cold | 32.46 | 32.76 |
| core.gm_ms | fast_hot | 21.81 | 21.96 |
| ac.gm_ms | typical | 24.18 | 24.37 |
| ac.f3db_mhz | typical | 542 | 660 |
| ac.rout_ohm | typical | 49.27 | 49.53 |
| ac.gm_ms | slow_hot_low | 17.84 | 17.97 |
| ac.f3db_mhz | slow_hot_low | 601 | 741 |
| ac.rout_ohm | slow_hot_low | 49.30 | 49.52 |
| ac.gm_ms | slow_cold | 29.85 | not run |
| ac.f3db_mhz | slow_cold | 495 | not run |
| ac.gm_ms | fast_hot | 19.72 | not run |
| ac.f3db_mhz | fast_hot | 585 | not run |

Extracted, ac.f3db_mhz is lowest at slow_cold and -40 C (495 MHz), and
ac.rout_ohm spans 37.9 ohm (fast_hot, -40 C) to 61.6 ohm (slow_cold, 85 C)
over the three temperatures of the four corners. DRC, LVS, extraction,
core_gm at the three corners and the planted layout fault
(stage1_drain_net_slip, caught by LVS) pass in the run of lld_core.toml.

## 4 Open items

The stage 2 straps miss the 0.3 ohm target. Trunks on both sides of each
array would halve the lane and trunk parts. The lane of the N halves lies
beyond that of the P halves, so their stubs are a few micrometres longer
(s2p 372 fF against s2n 367 fF). The thd rows with mismatch have not been run
on the extracted core.
