# DRC of the unit-cell DAC: ties, notches and off-grid fingers

The first drawings of the unit-cell DAC failed the kit's KLayout deck three
ways (`signoff run signoff/lld_dac.toml --only drc`).

Cause. The turnaround PMOS were drawn as 10 fingers of 40 um, and with tie
rails below and above, the middle of a finger was still more than 20 um
from a tie (LU.a, 6 errors). The vss sheet was cut into strips of 28 um at a
30 um pitch without regard to the rows, so some gaps between strips fell on
the Metal5 lifts of the vss bands and left notches of 0.02 and 0.18 um
(M5.b). Fingers of 33.335 um put the gate bar half a grid step off the
generator's, which left Metal1 slivers under 0.16 um (M1.a).

Fix. The turnaround PMOS are 12 fingers of 33.33 um (399.96 um, inside the
1 % that LVS allows), with a tie rail above every row whose fingers pass
18 um. The vss sheet has one strip over every two rows, split in the middle
of a row, where no lift lies.
