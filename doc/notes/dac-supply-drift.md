# DAC current drifted with vdd and temperature

The first DAC mirrored every leg from a self-biased reference: a diode-connected
mirror with a resistor-set lv cascode, the legs below hv cascodes at vdd. After
the trim at 27 C and 1.2 V, code 21 moved by -2.1 to +2.9 % at typical and by
+5.4 % at fast and hot (schematic, -40 to 85 C, vdd 1.08 to 1.32 V).

Cause. The leg cascode drains sit at vdd - VGS,hv (0.28 to 0.58 V), the
reference cascode drain at the mirror gate (0.18 to 0.35 V). An sg13_lv cascode
gives a gain near 30 only, and a mirror at 0.13 V moves about 1.5 % per mV of
drain. At fast and hot the reference cascode kept 87 mV and left saturation.
Without an lv cascode it is worse, because an sg13_lv device changes its
current 2.5 to 3 % per 0.1 V of drain even at l = 4 um.

Fix. The reference is now a replica leg (hv device at leg density with its
gate at vdd, lv cascode, mirror and switch). A resistor chain and a one-finger
sink close its loop onto mirror_gate, so the replica cascode drain follows the
leg cascode drains. The drift is now -0.74 to +1.16 % at every corner.
