# Extracted core too slow to simulate with one device a finger

Magic writes every finger of the drawn core as a device of its own, 976 MOS
instances in place of the schematic's 8. With that netlist the trim bench of
the whole IP took 3 min 36 s at typical against 16 s on the schematic, and a
thd run had not ended after 14 minutes, so the thd row alone (8 samples at
four corners) would have taken hours of CPU time in CI.

Cause. Every bench of the whole IP evaluates each PSP instance at every
iteration, and the operating points start with gmin stepping, so the run time
follows the device count. The fingers of one device share all four nets, and
with capacitance-only extraction they lie exactly in parallel.

Fix. `make pex` takes Magic's extraction from `signoff extract` and writes it
again with the parallel fingers of each device merged (tools/merge_fingers.py):
one device with ng fingers, summed width, junction areas and perimeters, and
every extracted capacitor kept. signoff/dalvcsel.toml names that netlist as the
core's extraction, and signoff checks that it matches the schematic. The ac
bench of the whole IP then takes seconds again.

The two netlists are not alike in one respect. The kit's PSP parameters
divide the outer fringe capacitance by ng (cfrw of the lv NMOS), so a finger
written as its own device carries the fringe capacitance of a whole device.
In a probe deck, 120 fingers of 5 um written one a device drew 15 % more
drain current at 100 MHz from an AC gate drive than the same fingers as one
device with ng = 120 and the same summed areas, at the same operating point. Magic's netlist then
loads o1p and o1n with more gate capacitance than the same fingers as one
device, as the schematic simulates them. The figures of both are listed below
(`signoff sim` of the ac bench at typical, slow_cold, fast_hot and
slow_hot_low, worst value, on the drawing before the second pass on the
straps).

| Figure | Merged fingers | One device a finger |
|---|---|---|
| ac.gm_ms | 18.74 (slow_hot_low) | 18.65 (slow_hot_low) |
| ac.f3db_mhz | 613 (slow_cold) | 498 (slow_cold) |
| ac.rout_ohm | 38.03 to 61.96 | 37.87 to 61.60 |

Both meet every row. The configuration of the drawn core keeps Magic's own
netlist, and its row core_f3db holds the bandwidth of the core alone there
(503.9 MHz at slow_cold in the CI run named in the README), so the lower figure is held in CI as well.
