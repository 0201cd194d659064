# Strap estimates without the Via1 row of the resistor bars

The strap estimates of the first two drawn cores counted the Via1 cuts in the
transistor strips but not those in the resistor bars. Each bar that the kit's
rsil and rppd generators draw holds one row of Via1 cuts between its Metal1
and Metal2, and every current of the resistor passes through it: 12 cuts a
bar on a 5 um half of RS2, 36 on a 15 um half of RD3 and 14 on a 6 um half of
RS1.

Cause. The estimates started at the Metal2 stub, which looked like the
resistor's terminal. The terminal is the Metal1 over the contacts, whose
resistance the resistor model holds, so the Via1 row is wiring. At 20 ohm a
cut it added 0.83 ohm to each RS2 terminal of a side, 0.28 ohm to the output
terminal of RD3 and 0.71 ohm to each RS1 terminal. The stage 1 comment also
still named 33 Via2 cuts a stub, from before RS1 was widened to 12 um; the
stubs hold 42.

Fix. Every stub of RS2, of RD3 on the output side and of RS1 has a Metal1
stub under it with its own Via1 array, kept 0.4 um off the bar's row (for
example 12 bar cuts and 170 stub cuts on a P half of RS2). The estimates
count the bar and stub cuts of each head in series with its Via2 cuts, and
its Metal1 and Metal2 in parallel. The RD2 heads and the upper heads of RD3
and RD1 are still joined through the bar's row alone. They carry load
current, outside the paths that the target names.
