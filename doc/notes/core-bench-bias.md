# Core bench read half the transconductance

The first run of the core bench gave 7.8 mS at typical on the schematic,
against 23.9 mS from the ac bench of the whole IP.

Cause. The bench diode that sets vbn was one 5 um finger fed 100 uA. A tail
unit of the schematic is 20 um (four fingers, as in the reference of the bias
tree), so vbn stood four times too high in current density and the tails
pushed the pairs out of their operating point.

Fix. The diode is sg13_lv_nmos w=20u l=1u ng=4, like the bias tree's
reference, which gives 23.5 mS at typical on the schematic and 23.3 mS
extracted.
