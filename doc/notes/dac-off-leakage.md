# Leakage of the off DAC legs at fast and hot

With the code switching the lv cascode gates to vss, code 0 read 8 % above
2.0 mA at fast and hot (ff, 85 C, 1.32 V, schematic), about 160 uA through the
off legs.

Cause. The cascodes were wide and in weak inversion, and an off cascode sat at
VGS = 0 with 0.6 to 0.7 V on its drain, because the hv source rises when the
leg carries no current.

Fix. Each leg has an NMOS switch (l = 0.13 um) below its mirror, driven from the
code, and the cascode gates stay on cascode_gate. An off leg now stacks an off
switch under the mirror. Code 0 rises 1.2 % from 27 to 85 C at fast, like the
other codes. The replica and sink carry the same switch with its gate at vdd,
so its 4 mV drop is matched.
