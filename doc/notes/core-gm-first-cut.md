# Core transconductance short in the first cut

The first sizing of the core (stage 1 at 150 um, stage 2 at 200 um and 0.4 um,
RD1 of 155 ohm) gave 11.8 mS at typical against a budget of 23.5 mS.

Cause. At those widths both pairs ran in moderate inversion with a low gm/Id.
1/gm1 was near 60 ohm and 1/gm2 near 25 ohm, so the source terms swamped RS1
and RS2, and A1 fell to 1.9. The budget had assumed 1/gm1 of 45 ohm and 1/gm2
of 17 ohm. The body effect of both pairs adds about 10 % to each 1/gm.

Fix. Stage 1 was widened to 300 um and stage 2 to 600 um at 0.3 um, and RD1
was raised to about 185 ohm (rppd, l = 2.6 um), which still leaves o1 at
0.80 V at slow_cold. The typical figure rose to 23.5 mS (schematic, ac bench
of the draft core, typical) with the -3 dB point at 717 MHz.
