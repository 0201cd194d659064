# vbn riser between two MIM plates

With Rsoft moved below the mirror row, the TopMetal1 riser that carries vbn
from Rsoft to the Cvbn top plates ran up through the 4 um gap between Cvbn2
and Cvbn3. DRC (`signoff run signoff/lld_bias.toml --only drc`) reported
MIM.e (TopMetal1 0.31 um from the MIM of Cvbn3, 0.6 um needed) and TM1.b
(TopMetal1 space 0.39 and 0.51 um, 1.64 um needed).

Cause. The gap between the TopMetal1 plates is 4.4 um, and a riser at least
1.64 um wide with 1.64 um to each plate needs 4.92 um.

Fix. The last Rsoft head runs on Metal2 to a via stack under the middle of
Cvbn2, and the riser enters that plate from below, as the strap that joins
the plates does. DRC was then clean.
