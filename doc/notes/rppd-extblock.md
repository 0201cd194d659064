# rppd without EXTBlock in the core's GDS

The first GDS of the core failed LVS with no rppd at all: the extraction saw
every rppd as something else, and the ports vdd, outp and outn lacked their
resistor ends.

Cause. Magic writes rppd without the EXTBlock layer (111/0), and Magic's GDS
reader only makes an rppd where GatPoly or PolyRes lies under EXTBlock,
SalBlock and pSD. The first fix-up grew EXTBlock around the GatPoly heads
alone. The body of the resistor is PolyRes (52/0), not GatPoly, so the body
stayed uncovered, and the extraction found two short resistors across each
head, each with both ends on one net.

Fix. layout/fix_gds.py takes the body (PolyRes under SalBlock) and the heads
that touch it in each rppd cell, merges them and grows them by 0.18 um, which
the deck asks as the EXTBlock enclosure of GatPoly (Rppd.d). The Makefile runs
it after Magic, and it exits non-zero when a GDS holds no rppd cell.
