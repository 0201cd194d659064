# lld_core layout

The core is drawn by layout/lld_core.tcl, which places the kit's Magic
generators (sg13_lv_nmos, rppd, rsil) and draws every wire. `make layout`
writes build/layout/lld_core.gds and adds the EXTBlock that Magic leaves off
rppd. The cell measures 119.5 um by 298.9 um (35 716 um2, the area figure of
`signoff run signoff/lld_core.toml`). All device sizes sit in one table at the
top of the script.

![lld_core](lld_core_layout.png)

## 1 Floorplan

Every block is centred on one vertical axis. The blocks are listed below from
top to bottom.

| Block | Contents |
|---|---|
| vdd strap | TopMetal1 across the cell, joined to a second strap by TopMetal1 spines at both edges |
| stage 2 loads | RD2 (rsil) over RD3 (rppd), P on the left and N on the right |
| stage 2 pair | M2P and M2N in 6 rows of four 10-finger groups, ABBA over BAAB, a dummy finger at each row end |
| RS2 | one rsil a side, under the source trunks |
| tail 2 | MT2 in 12 rows of 40 fingers, on the axis |
| stage 1 loads | RD1 (rppd) under the second vdd strap |
| stage 1 pair | M1P and M1N in 2 rows of four 15-finger groups, ABBA over BAAB, with dummies |
| RS1 | one rppd a side, under the source trunks |
| tail 1 | MT1 in 4 rows of 30 fingers, on the axis |

Lanes on Metal3 (and Metal4 and Metal5 where they carry current) run over the
diffusion of each row and take the drain and source strips of their net. The
P nets leave each array on the left and the N nets on the right, in a source
trunk next to the array and a drain trunk beyond it. The P and N lanes swap
places from row to row, so the two sides carry the same wiring (outp and outn
385 fF each, o1p 254 fF and o1n 256 fF, extracted). o1p and o1n run down the
left and right edges as mirror images of equal length to the stage 2 gate
lanes. A substrate rail with contacts lies above every row and ends on Metal1
to Metal3 spines at both edges.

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
| stage 2 source, fingers to RS2 | 0.68 | 0.50 | 1.9 to 2.5 % |
| stage 2 source, RS2 to the centre of the tail lanes | 0.37 | 0.26 | 1.0 to 1.4 % |
| stage 2 drain, fingers to RD3 | 0.89 | 0.65 | none (adds to the 26 ohm load) |
| stage 1 source, fingers to RS1 | 1.4 | 0.9 | 1.2 to 1.8 % |

Together the source paths cost 4.0 to 5.7 % of Gm, which no simulated figure
includes. Both stage 2 paths miss the 0.3 ohm target. Most of each comes from
the via cuts on the finger strips (0.11 to 0.14 ohm) and at the resistor
pads, which the 20 ohm a cut makes dear.

## 3 Figures

The core bench (core.gm_ms, the row core_gm) comes from
`signoff run signoff/lld_core.toml` on the extracted core and from
`signoff sim signoff/lld_core.toml core --corner NAME --schematic`. The ac
figures of the whole IP come from `signoff sim signoff/dalvcsel.toml ac
--corner NAME`, with and without --schematic, at code 0 and the corner's own
temperature. They are listed below.

| Figure | Corner | Extracted | Schematic |
|---|---|---|---|
| core.gm_ms | typical | 26.62 | 26.77 |
| core.gm_ms | slow_cold | 32.54 | 32.76 |
| core.gm_ms | fast_hot | 21.86 | 21.96 |
| ac.gm_ms | typical | 23.74 | 23.87 |
| ac.f3db_mhz | typical | 544 | 660 |
| ac.rout_ohm | typical | 49.36 | 49.54 |
| ac.gm_ms | slow_hot_low | 17.52 | 17.60 |
| ac.f3db_mhz | slow_hot_low | 603 | 742 |
| ac.rout_ohm | slow_hot_low | 49.39 | 49.54 |

Extracted, ac.f3db_mhz is lowest at slow_cold and -40 C (497 MHz) and
ac.rout_ohm spans 37.9 ohm (fast_hot, -40 C) to 61.7 ohm (slow_cold, 85 C).
DRC, LVS, extraction, core_gm at the three corners and the planted layout
fault (stage1_drain_net_slip, caught by LVS) pass in that run.

## 4 Open items

The load and degeneration resistors are single segments beside their
trunks, not interleaved in common centroid, because each net's trunk leaves
its array on one side only. Interleaving needs each net on both sides, which
would also halve the lane and trunk resistance. The thd rows with mismatch
have not been run on the extracted core.
