# Tail gate leakage across the enable resistor

The first cut of the enable put Rsoft (62 kohm, rppd) between the reference
diode and vbn and left the DAC copy on vbn, as the tails are. With en high
the settled VCSEL current at code 21 fell by 0.17 % for each 62 kohm of
Rsoft (6.070 mA with 62 kohm and 6.050 mA with 187 kohm, whole IP, schematic
of lld_bias and lld_dac, typical, enable transient in a scratch deck).

Cause. The tails and the copy hold about 3000 um2 of thin gate oxide, whose
tunnelling current (2.8 nA at typical) flows through Rsoft, so vbn sits
0.17 mV under the diode gate.

Fix. Mcopy takes its gate from the diode (reference_gate), ahead of Rsoft, so
the DAC reference keeps its DC value and the copy still stops when the
switch pulls the diode down. The tails keep the drop. On the whole IP at
typical (`signoff sim signoff/dalvcsel.toml ac trim loop power function
offset --corner typical --samples 0`, before and after) gm at code 0 moved
from 25.606 to 25.571 mS, core power from 19.52 to 19.49 mW and the
untrimmed bias error from 1.812 to 1.808 %. The loop figures did not move.

A larger Rsoft was also tried. At 124 kohm vbn was still 0.8 mV short of its
final value 17 us after power-up, which is where the power and function
benches read, so Rsoft stays at 62 kohm.
