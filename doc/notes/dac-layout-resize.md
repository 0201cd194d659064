# Layout breaks when the DAC's sizes moved

The DAC was drawn while its circuit was still being tuned. When the drive
pull-downs grew from 20 to 28 um (and from 6.667 to 9.333 um in the three-high
stack) and the soft-start rppd from 400 to 560 um, three faults appeared.

- The gate of the 9.333 um pull-down of segment 1 lost its contact, because
  the contact drawn at the middle of a long narrow gate fell off the grid.
  LVS found nc2 split in two. Drawn as 9.33 um, within the 1 % that LVS
  allows, the gate connects.
- 560 um of rppd cut into twelve segments of at most 50 um read 552 um in
  LVS. The segment length is now 56 um, so every soft start is ten whole
  segments and the base four, and LVS reads 560 and 224 um.
- The bypass fell from 15 to 12 plates of 30 um, which left a part-filled last
  row under a TopMetal1 sheet wider than 30 um with no MIM below it (rule
  Slt.c.TM1). The sheet of that row now ends over its last plate.

Each was found by `make pex` (LVS) or `signoff run signoff/lld_dac.toml --only
drc,lvs` and mended in layout/lld_dac.tcl.
