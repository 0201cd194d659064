# First operating point of the bias bench

The bias bench runs nine operating points of lld_bias in one ngspice session.
At slow_cold the first one, at 27 C, settled with a node at 1.8e14 V and a
copy current of +56.6 uA, with only OSDI vmax warnings from Rshift and no
error (`signoff sim signoff/lld_bias.toml bias --corner slow_cold --samples 0
--schematic`). The drift then read 157 %.

Cause. The op starts from zero, where the reference diode and its cascode
are both off and Rshift sees no current.

Fix. The deck sets nodesets on iref, reference_gate and vbn near their
typical values, and the script refuses any copy current outside 50 to 150 uA.
All three corners then read 100.2 to 100.4 uA at the nominal point.
