# Stage 2 strap resistance

The design target asks for every stage 2 source path (fingers of M2P or M2N
to RS2, then RS2 to the t2 lane) and every stage 2 drain path (fingers to
RD3) under 0.3 ohm. The figures are estimated by hand from the drawn geometry
with the kit's worst sheet values and 20 ohm a via cut, lumped (all current
at the far end) and fed along (a lane and the row span of a trunk count a
third, the far resistor half carries half the current). The first drawn core
missed the target by two to three times. This note records the second and
third attempts.

## 1 Second attempt

The second attempt widened the stage 2 trunks to 9.5 um (source) and 12 um
(drain), raised the RS2 and t2 lanes from 3 um to 12 um and the output lanes
from 3 um to 7 um, and let the drain lanes cross the source trunk on Metal3
and Metal4 through gaps in its Metal4. The cell grew from 311.4 um to
346.4 um in height. The recorded estimates were 0.38 ohm fed along for the
source path (0.57 lumped) and 0.51 ohm for the drain path (0.78 lumped).

Those figures left out the one row of Via1 cuts in each resistor bar, which
every current of a resistor must pass (see the note on resistor bar vias).
With them, the second attempt reads as listed below.

| Path | Lumped (ohm) | Fed along (ohm) |
|---|---|---|
| stage 2 source, fingers to RS2 (24 bar cuts, 0.83 ohm, added) | 1.40 | 1.21 |
| stage 2 source, RS2 to the t2 lane (24 bar cuts added) | 0.88 | 0.88 |
| stage 2 drain, fingers to RD3 (72 bar cuts, 0.28 ohm, added) | 1.06 | 0.79 |

## 2 Third attempt

### 2.1 Changes

The third attempt changes the drawing only. Device sizes, the ABBA and BAAB
rows with their dummies, the tails on the axis, the P N N P resistor halves,
the o1 wires and the port labels are kept.

- Each side of the stage 2 pair has one column, 23.4 um wide, from the array
  to 4.2 um short of the o1 column. The drain trunk runs on Metal3 and
  Metal4 and the source trunk on Metal5 and TopMetal1 over it, so no lane
  crosses a trunk of another net. Above the rows the drain trunk takes every
  metal up to its output lane, and below them the source trunk down to its
  RS2 lane.
- Past the row the drain lanes continue on Metal3 and Metal4, the source
  lanes on Metal5 alone. The drain trunk leaves out its Metal3 over the gate
  lanes of each row (see the note on the column's gate coupling).
- Every strip widens to 0.63 um of Metal2 inside its own lane and takes two
  columns of Via2 cuts. The source strips are carried 1.7 um below the
  diffusion, into the gap over the next row's rail, so the two source lanes
  are 1.655 um tall (4 rows of cuts) and the two drain lanes 1.16 um (3
  rows). A strip now has 8 cuts on a source lane and 6 on a drain lane,
  against 3 and 2 before.
- The lanes over the rows take 4 rows of Via3 and Via4 cuts (source) and 3
  (drain) instead of 3 and 2, in boxes kept under the size at which Magic
  switches to the wider pitch of large arrays.
- Under every stub of RS2, RD3 (output side) and RS1 a Metal1 stub with its
  own Via1 array joins the one row of cuts in the bar, 36 to 1020 cuts a
  half against 12 to 36.
- The s2p lane of RS2 (the near one) is 8 um tall instead of 12 um, because
  the stubs of the N halves pass under it on Metal1 and Metal2 alone.

The cell measures 119.5 um by 344.2 um (41 131 um2, the area figure of
`signoff run signoff/lld_core.toml`), against 41 400 um2 before.

### 2.2 Estimates

The estimates per side are listed below, for the worse side. The previous
figures include the bar cuts of section 1.

| Path | Before, lumped | Before, fed along | After, lumped | After, fed along |
|---|---|---|---|---|
| stage 2 source, fingers to RS2 | 1.40 | 1.21 | 0.45 | 0.33 |
| stage 2 source, RS2 to the t2 lane | 0.88 | 0.88 | 0.12 | 0.12 |
| stage 2 drain, fingers to RD3 | 1.06 | 0.79 | 0.51 | 0.28 |
| stage 1 source, fingers to RS1 | 3.0 | 2.2 | 2.5 | 1.7 |
| stage 1 source, RS1 to the t1 lane | 0.95 | 0.95 | 0.44 | 0.44 |

The drain path meets the target fed along. The source path misses it by
0.03 ohm on both sides: the P side reads 0.454 ohm lumped and 0.332 fed
along, the N side 0.438 and 0.329. The parts of the P source path are
listed below.

| Part | Lumped (ohm) | Fed along (ohm) |
|---|---|---|
| 720 Via1 cuts in the source strips | 0.028 | 0.028 |
| 480 Via2 cuts on the strips | 0.042 | 0.042 |
| 6 row lanes of 21.4 sq on Metal3 to Metal5 | 0.122 | 0.041 |
| 2064 Via3 and 2064 Via4 cuts that lift the lanes to Metal5 | 0.019 | 0.019 |
| 1 um of each lane on Metal5 past the row | 0.008 | 0.008 |
| 1998 TopVia1 cuts into the trunk | 0.010 | 0.010 |
| trunk beside the rows, 2.04 sq on Metal5 and TopMetal1 | 0.036 | 0.012 |
| trunk below the rows, 0.69 sq on four metals | 0.009 | 0.009 |
| s2p lane, 0.72 sq to the near half and 2.62 sq on to the far one | 0.044 | 0.026 |
| 2 heads of 182 Via1 and 160 Via2 cuts with their Metal1 and Metal2 | 0.137 | 0.137 |

The P drain path reads 0.512 ohm lumped and 0.279 fed along, the N drain
path 0.482 and 0.268. Its parts are listed below for the P side.

| Part | Lumped (ohm) | Fed along (ohm) |
|---|---|---|
| 864 Via1 cuts in the drain strips | 0.023 | 0.023 |
| 432 Via2 cuts on the strips | 0.046 | 0.046 |
| 6 row lanes of 30.5 sq on Metal3 to Metal5 | 0.174 | 0.058 |
| 1548 Via4 cuts that bring the Metal5 share down | 0.013 | 0.013 |
| 1 um of each lane on Metal3 and Metal4 past the row | 0.006 | 0.006 |
| trunk beside the rows, 1.99 sq on Metal3 and Metal4, Metal4 alone over the gate lanes | 0.124 | 0.041 |
| trunk above the rows, 0.58 sq on four metals | 0.008 | 0.008 |
| outp lane, 5.25 sq to the far half | 0.068 | 0.034 |
| 2 heads of 486 Via1 and 420 Via2 cuts with their Metal1 and Metal2 | 0.050 | 0.050 |

A head counts its Via1 and Via2 cuts in full and the Metal1 and Metal2 of its
stub in parallel, in full up to its lane and a third within it. The N heads
of RS2 (472 Via1 and 240 Via2 cuts) carry their current 10.6 um under the
s2p lane first and read 0.151 ohm a side. At 3.7 % an ohm, the stage 2
source path costs 1.2 to 1.7 % of Gm and RS2 to t2 a further 0.4 %.

Where the current changes layer along a lane, its via cuts are not evenly
loaded, because Metal3, which the strips feed, hands its share on near the
row end. The sums above count the cuts as if they were evenly loaded. That
is close for the drain lanes, whose Metal3 and Metal4 run on into the trunk.
For the source lanes, which leave on Metal5, a one-dimensional ladder of one
lane with the same sheet and cut values, solved outside the project, gave
about 0.03 ohm more.

### 2.3 What bounds it

The source path is out of reach at 20 ohm a via cut. Three parts take
0.28 ohm of the 0.3 ohm before any trunk or RS2 lane is counted:

- The strips take 0.070 ohm. Four lanes share each row, so a strip meets its
  own lane over 1.2 to 1.7 um only, and the strips are 0.68 um apart, which
  leaves room for two columns of Via2 on one strip kind at a height.
- The row lanes and their lift to Metal5 take 0.068 ohm. The lane height is
  bound by the same band, and the length by the 35.4 um row.
- The heads of RS2 take 0.137 ohm (P) and 0.151 ohm (N). A 5 um wide half of
  rsil has 12 Via1 cuts in its bar, and the stub arrays that add to them are
  reached through Metal1 at 0.135 ohm/sq. RS2 is 10 um wide a side in the
  schematic, so the heads hold 10 um of bar in all. The near lane trades the
  P heads against the N stubs that pass under it, and 8 um balances the two
  sides.

The trunk, its TopVia1 cuts and the RS2 lane add 0.057 ohm more. Only a
wider and longer RS2 of the same value would shorten the heads, which
changes the schematic and the resistor's parasitics and is not part of this
attempt. The drain path has the same strip and lane bound (0.15 ohm fed
along), but the 30 um of RD3 bar keeps its heads at 0.05 ohm.

### 2.4 Capacitance and bandwidth

Extracted by `signoff extract signoff/lld_core.toml lld_core` (Magic's
netlist, one device a finger), the nets changed as listed below. A net's
figure sums its capacitance to ground and its coupling to other nets.

| Net | Before (fF) | After (fF) |
|---|---|---|
| outp | 456 | 534 |
| outn | 452 | 534 |
| o1p | 267 | 278 |
| o1n | 267 | 276 |
| s2p | 415 | 478 |
| s2n | 411 | 474 |

Most of the rise on outp and outn is their coupling to s2p and s2n under
the source trunk (166 fF to 223 fF), because the two trunks now share the
column. o1p gained 5.8 fF of coupling to outp and 4.5 fF to s2p. The
drain trunk's Metal4 over the gate lanes and the source strips carried
towards the next row's gate lanes are the likely causes; how much each takes
was not resolved. The figures of the runs made on the new drawing are listed
below.

| Figure | Run | Before | After |
|---|---|---|---|
| core.gm_ms, worst (fast_hot) | `signoff run signoff/lld_core.toml` | 22.81 | 22.80 |
| core.f3db_mhz, worst (slow_cold) | `signoff run signoff/lld_core.toml` | 504 | 500.8 |
| ac.gm_ms at slow_hot_low, 85 C | `signoff sim signoff/dalvcsel.toml ac --corner slow_hot_low --samples 0` | 18.74 | 18.74 |
| ac.f3db_mhz at slow_hot_low, 85 C | same | 740 | 733.8 |
| ac.f3db_mhz at slow_hot_low, -40 C | same | 699 | 693.6 |
| ac.rout_ohm at slow_hot_low, 85 C | same | 49.48 | 49.48 |
| ac.rout_ohm at slow_hot_low, -40 C | same | 38.36 | 38.36 |

The core figures come from Magic's netlist and the ac figures from the
merged netlist of `make pex`. The previous figures at -40 C come from the
crossings run (doc/runs/crossings.md, case ss_cold_low_bcs). The ac bench
was not run at slow_cold, where ac.f3db_mhz is lowest. The extraction holds
capacitance only, so neither gm figure sees the straps.
