# DRC of the drawn DAC: ties and slits

The kit's KLayout deck reported four kinds of error on the drawn DAC
(`signoff run signoff/lld_dac.toml --only drc`): N+ and P+ too far from a
tie (LU.b, LU.a), plain Metal5 and TopMetal1 wider than 30 um (Slt.c), and
TopVia1 outside TopMetal1 (TV1.d).

Cause. The hv rows had no substrate tie of their own, and 20 um fingers sit
more than 20 um from the nearest band of the array. The turnaround PMOS had
40 um fingers with a tie rail below them only, and even with a second rail
above the middle of a finger stayed 20.9 um from both. The vss sheet and the
isink plate were drawn whole, and the deck asks for slits in any Metal5 or
TopMetal1 wider than 30 um that no MIM covers. The TopVia1 array of the isink
plate ran past the edge of the TopMetal1 above it.

Fix. Each hv row has a substrate rail below its source lanes and above its
drain lanes. The turnaround PMOS are 16 fingers of 25 um with tie rails above
and below. The vss sheet and the isink plate are strips of 28 um at a 30 um
pitch, joined by the plates of the MIMs over the array, and the TopMetal1
from the bypass to the isink plate is five straps of 20 um, each with its
own TopVia1 arrays.
