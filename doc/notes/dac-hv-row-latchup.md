# hv cascode too far from a substrate tie (LU.b)

The DAC's shared hv cascode Mhv was drawn as two halves of 82 fingers of
50 um, with substrate rails only below and above the row. The middle band of
each half, centred at (-49.05, 410.04) and (49.05, 410.04), lay 27.5 um from
the nearest tie, against the 20 um of the kit's rule LU.b (tools/latchup.py
on the layout of commit 1f418a1).

Cause. Nothing in the row tied the substrate between the rails, 57 um apart.
The sign-off DRC did not show it: the kit's KLayout deck writes LU.b as "N+
Activ not interacting with the ties grown by 20 um", so a shape that a grown
tie touches anywhere passes, however far its middle lies.

Fix. Each half of Mhv is drawn in four parts of 16, 20, 20 and 16 fingers
of 56.95 um, with a substrate tie (pSD Activ, contacts, Metal1) from rail to
rail in each gap. The farthest N+ Activ of the cell is now 18.0 um from a
tie. The row keeps its width and the cell grows by 6.95 um in height
(100 603 um2). `make latchup` holds every part of N+ Activ of every drawn
block to 20 um in CI, and its test draws the planted patch
hv_row_without_ties to show that it finds such a row.
