# Via spacing errors where via areas of the core touched

The first DRC run of the core with stacked straps reported 1200 errors of
V4.b (Via4 space 0.22 um), all where a lane met a trunk.

Cause. Magic fills each via area with its own grid of cuts, and an area wider
than 1.43 um in both directions takes the pitch of a large array (0.48 um)
instead of 0.41 um. A lane's via area and a trunk's via area overlapped, so
the merged shape held parts of both pitches, and cuts of the two grids came
closer than 0.22 um at the seam. Pads and trunks overlapped in the same way.

Fix. The script paints vias only through one procedure, which insets every
via area by 0.15 um (0.45 um for TopVia1) from its box. Boxes of one layer
either abut, which leaves 0.3 um between their cuts, or do not meet. A trunk
puts its metals over a resistor pad but its vias only past it, and a lane
ends its Via4 before the trunk that continues it.
