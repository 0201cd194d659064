# Stage 2 strap resistance, second attempt

The design target asks for every stage 2 source path (fingers of M2P or M2N
to RS2, then RS2 to the t2 lane) and every stage 2 drain path (fingers to
RD3) under 0.3 ohm. The figures are estimated by hand from the drawn geometry
with the kit's worst sheet values and 20 ohm a via cut, lumped (all current
at the far end) and fed along (a lane and the row span of a trunk count a
third, the far resistor half carries half the current). The first drawn core
missed the target by two to three times.

## Changes

The second attempt changes the drawing only. Device sizes, the ABBA and BAAB
rows with their dummies, the tails on the axis, the P N N P resistor halves,
the o1 wires and the port labels are kept.

- The stage 2 source trunks are 9.5 um and the drain trunks 12 um wide
  instead of 6 um, in the room that the wider tail 2 leaves beside the pair,
  so the cell keeps its width.
- The RS2 and t2 lanes are 12 um tall instead of 3 um, which gives each stub
  240 Via2 cuts instead of 60.
- The output lanes under RD3 are 7 um tall instead of 3 um (420 Via2 cuts a
  stub instead of 180).
- The drain lanes cross the source trunk on Metal3 and Metal4. The source
  trunk leaves a gap in its Metal4 and Via4 at every drain band and keeps
  Metal5 and TopMetal1 across it.

The cell grew from 311.4 um to 346.4 um in height (37 217 to 41 400 um2).

## Estimates

The estimates per side, for the worse side, are listed below.

| Path | Before, lumped | Before, fed along | After, lumped | After, fed along |
|---|---|---|---|---|
| stage 2 source, fingers to RS2 | 0.86 | 0.60 | 0.57 | 0.38 |
| stage 2 source, RS2 to the t2 lane | 0.20 | 0.20 | 0.05 | 0.05 |
| stage 2 drain, fingers to RD3 | 1.09 | 0.67 | 0.78 | 0.51 |

The Gm loss of the stage 2 source path falls from 2.2 to 3.2 % to 1.4 to
2.1 %, and that of RS2 to t2 from 0.7 % to 0.2 %.

## What bounds it

The target is still missed. Over each row four lanes share the 4.8 um band
that the 5 um fingers leave, so a source lane is 1.18 um tall, takes 3 Via2
cuts on each strip and runs 31 squares. The strip cuts (0.14 ohm with the
Via1 cuts in the strips) and the row lanes (0.06 ohm fed along) are fixed by
the finger width and the ABBA rows. The strip cuts, the Via3 cuts into the
trunk and the RS2 lane and stubs make 0.24 ohm, which leaves 0.06 ohm for
the row lanes and the trunk, and the row lanes alone take that. The trunk
(0.08 ohm fed along) already fills the room beside the pair. A second trunk
of each net on the far side of the array saves at most the fed-along lane
part, because that room would then hold four narrower trunks instead of
two. Taller RS2 lanes gain less each time, since the P trunk passes the N
lane and grows with them. The drain path has
the same bound at the strips and lanes (0.25 ohm fed along) and adds the
51 um run of the output lane to the far P half of RD3.

## Capacitance and bandwidth

Extracted by `signoff extract signoff/lld_core.toml lld_core`, the nets
changed as listed below.

| Net | Before (fF) | After (fF) |
|---|---|---|
| outp | 406 | 456 |
| outn | 401 | 452 |
| o1p | 262 | 267 |
| o1n | 262 | 267 |

Most of the rise on outp and outn is coupling to s2p and s2n where the drain
crossings run under the source trunk, and the rest is the wider drain trunk
and output lanes. o1p gained 3 fF of coupling to outp from its gate lane
under the wider drain trunk. That node sits behind the load of
about 50 ohm, so its pole lies near 7 GHz. The figures of
`signoff sim signoff/dalvcsel.toml ac --corner typical,slow_cold -j 2` on the
extracted core (`make pex`) are listed below.

| Figure | Corner | Before | After |
|---|---|---|---|
| ac.gm_ms | typical | 25.61 | 25.61 |
| ac.f3db_mhz | typical | 670.5 | 667.1 |
| ac.gm_ms | slow_cold | 31.89 | 31.89 |
| ac.f3db_mhz | slow_cold | 613.0 | 609.9 |

The extraction holds capacitance only, so ac.gm_ms does not see the straps.
