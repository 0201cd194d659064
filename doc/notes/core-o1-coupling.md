# Bandwidth lost to the stage 1 output wiring

With the first drawn core in the whole IP, f3db at typical fell from 660 MHz
(schematic) to 509 MHz (extracted, ac bench), and o1p carried 317 fF of
wiring. 87 fF of it coupled o1p to o1n, which counts twice in the
differential mode.

Cause. The stage 1 drain lanes lay next to each other on Metal3 to Metal5 over
every row, and the stage 2 gate lanes of o1p and o1n ran 0.3 um apart. The P
and N lanes also kept their places in every row, which gave the two sides
different neighbours (outp 415 fF, outn 332 fF).

Fix. Stage 1 orders its lanes drain, source, source, drain, so the two drain
lanes lie apart, and its drain lanes stay on Metal3 alone, because they carry
only 1.5 mA into 186 ohm. The gate lanes are 0.5 um apart, and the P and N
lanes swap places from row to row. o1p fell to 254 fF with 25 fF to o1n, the
two sides agree within 1 %, and f3db at typical rose to 544 MHz. Most of what
is left is the source and drain strips inside the fingers. Interleaving the
resistors later brought o1p to 262 fF and f3db at typical to 542 MHz.
