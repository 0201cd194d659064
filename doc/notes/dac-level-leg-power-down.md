# Level-shift leg drawing current with en low

The level-shift leg of the DAC (Mlevel_hv, 6.45 by 0.6 um with gate and
drain at vdd, into 33 kohm of rppd) drew 11.0 uA at typical whatever en was,
more than the IP's whole power-down budget of 10 uA (design review, finding
U2).

Cause. The leg had no switch. Its current also sets level_hv, from which the
replica drain follows the leg hv sources, so it must flow whenever the DAC
is on.

Fix. Mlevel_switch (10 um by 0.13 um, two fingers) lies between Rlevel and
vss with its gate on en, and the replica and sink switches take en in place
of vdd. With en high it drops 1 mV at 11 uA. Each bit's drive is gated by en
in a NAND with its code pin, and the base leg takes the same gate with its
code input on vdd. With en low, code 21 set and vbd left open as the bias
tree leaves it, the DAC drew 0.002 uA from vdd at typical and 0.10 uA at
fast_hot, and isink leaked 0.03 and 2.1 uA (schematic, a scratch deck of the
DAC alone in a 100 us transient, read over its last 20 us, `signoff sim` at
commit 25e720a). With 100 uA still sunk from vbd the vdd current was that
100 uA and 0.02 uA more.
