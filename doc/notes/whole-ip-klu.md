# Whole-IP transients slowed by the extracted DAC

With the extracted DAC in every bench of the whole IP, one run of the thd
bench took about 8 minutes of CPU at typical (8 min 15 s, `signoff sim
signoff/dalvcsel.toml thd --corner typical --samples 0`, commit 7ab9a1f, on
a machine loaded by a CI run), against 2 min 19 s with the DAC's schematic.
The first CI run on that commit spent over 15 minutes in the thd row alone.

Cause. The merged extraction of the DAC holds about 300 devices but 2 083
wiring capacitors over about 1 000 nets, and ngspice's default sparse
solver orders that matrix badly.

Fix. The configurations of the whole IP select KLU (`klu` in their spice
options). The same run then took 3 min 4 s of CPU and gave the same figures
to five digits (THD 0.99243 %, Gm 28.884 mS). The trim, loop and enable
benches at slow_cold_high also gave the same figures as without it. Dropping
every wiring capacitor under 1 fF, which keeps 98 % of the capacitance, saved
only a further 8 %, so every capacitor is kept. KLU is not used for .noise,
which no bench of the IP runs.
