# Replica drawn with narrower fingers than the units

The first drawing of the DAC built from one unit cell gave the replica the
unit's finger counts (12 and 4) at 3.75 um a finger, so that it filled a
unit's frame. LVS compares total widths only, so it matched. The dac bench on
the extracted DAC then read 2.23 mA at code 0 and 9.06 mA at code 31 at
typical, against 1.99 and 8.10 mA on the schematic, and 9.36 to 9.41 mA at
code 31 at slow_cold, over the 9.2 mA bound of dac_code31 (`signoff sim
signoff/lld_dac.toml dac`, commit 0906771 with that drawing).

Cause. The replica sets the current density of every unit, and the kit's
threshold depends on the finger width. A 3.75 um finger of the replica
against 7.75 um fingers of the units moved the copy ratio by 12 %.

Fix. The replica is drawn as in the schematic, 6 fingers of 7.5 um for its
cascode and 2 for its mirror, close to the units' 7.75 um. The extracted DAC
then read 1.98, 6.11 and 8.07 mA at codes 0, 21 and 31 at typical, within
0.5 % of the schematic.
