# Narrow logic devices in the drawn DAC

The first drawing of the rebuilt decoder failed DRC in the kit's KLayout
deck with 84 errors of Metal1 minimum area (M1.d), 84 of Metal1 width (M1.a)
and 80 of Metal1 spacing (M1.b), all on the logic devices of 0.15 um width
(`signoff run signoff/lld_dac.toml --only drc`).

Cause. Under 0.3 um the generator draws a dogbone: the contact pads are
wider than the channel and stand further apart (a strip pitch of l + 0.44
um, not l + 0.38), the cell's origin is off the channel, and the gate
contact sits at its own height. The script placed its gate line and strip
lanes from the wide-device geometry, so the gate line overlapped the
generator's by a few nanometres and came within 0.12 um of the pads. The
pads' own Metal1 (0.3 by 0.21 um) is under the minimum area of 0.09 um2.
For the long pull-downs (l of 6.667 to 20 um) the generator's gate contact
runs the whole gate length and ends 0.12 um above the pads, which the deck
refuses even without the script's wiring.

Fix. The script takes the dogbone pitch, pad and gate heights for narrow
devices and lengthens each pad's Metal1 by 0.2 um downward. Long narrow
devices are generated without a gate contact, and the script draws a poly
tab with one contact in the middle of the gate, clear of both pads, with
the gate stub rising from there and the lane above it moved up by 0.15 um.
