# Soft start of the switched groups at a code step

Each group of the DAC turns on when its drive gate pulls its cascode gates up
to switch_level through the group's soft-start rppd, and off when it pulls
them to vss. The first cut gave every drive gate a 2 um PMOS with its body on
switch_level and a minimum NMOS, and 104 kohm (200 um of 0.5 um rppd) to each
group. With the DAC alone stepped 15 to 16 at typical (isink held at 1.0 V,
schematic, scratch decks at commit 3745387), bits 0 and 1 stopped within
50 ns while segment 4 took 0.3 us to start, and the DAC current dipped by
2.5 LSB.

Cause. The cascode gate capacitance is far below the oxide capacitance of
93 um2, because the cascode sits in moderate inversion (0.35 V of VGS). One
unit's gate charged like 0.25 pF, so 104 kohm gave an RC near 25 ns a unit.
A cascode also conducts only in the top 0.15 V of its gate swing, so a
falling gate stops its group at once, while a rising gate has to cross the
lower 0.3 V first. At slow_cold a 2 um PMOS with 0.54 V of VSG charged the
gate more slowly still, and with its body on vdd the dips at slow_cold stayed
near 2.8 LSB even with a 6 um PMOS.

Fix. Rsoft is 560 um of 0.5 um rppd (291 kohm) for every segment and bit,
and 224 um (116 kohm) for the base with its 10 units. Bit 0 and bit 1 get a
MIM plate of 0.73 and 0.49 pF in place of the gates of the units that they
lack, so every switched group charges like a segment. The drive PMOS is 6 um
a path (12 and 18 um where two or three sit in series), with source and body
on switch_level. The drive NMOS of every segment and bit is 0.15 um wide and
28 um long a path (14 and 9.33 um where two or three sit in series), so a
group turns off as slowly as the next one turns on. The base keeps a minimum
NMOS, since it only ever turns off with en. An rppd in series with each
pull-down, tried in place of the long NMOS, read within 0.35 LSB of it at
three corners and would have added ten resistors.

The current of a 4-unit segment then rises from 10 to 90 % in 0.72 to
0.84 us and falls in 0.60 to 1.44 us (typical, slow_cold, fast_hot), and the
DAC current stays within 0.9 LSB of the settled currents at the four steps
of the glitch bench. On the whole IP the VCSEL current smooths that further:
dac_glitch_lsb reads 0.22 to 0.46 LSB at the five corners (`signoff sim
signoff/dalvcsel.toml glitch --schematic --samples 0`).
