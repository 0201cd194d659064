# dac bench on the extracted DAC

On Magic's extraction with one device a finger (about 2 500 MOS devices),
one run of the dac bench took more than 3 minutes at typical, which would
make the 24 runs of dac_dnl a large part of the CI time (`signoff run
signoff/lld_dac.toml`, commit 5e4bfef, stopped).

Cause. The bench sweeps 32 operating points, several of which start a gmin
stepping, and ngspice's default sparse solver scaled badly with the
per-finger netlist. The merged netlist of `make pex` was not an option for
this configuration: with `extracted` set in signoff/lld_dac.toml, `signoff
extract` hands back that netlist, and the pex rule of the Makefile, which
extracts through the same configuration, would only merge its own output
again.

Fix. The deck selects KLU (`option klu`), which the tool notes rule out for
.noise only. A run on Magic's netlist takes 29 s at typical. In the same
work, Rpmos drawn as two segments of 1.5 um left their middle node singular
in every operating point, so it is one segment of 3 um.

The first full run with KLU (`signoff run signoff/lld_dac.toml -j 2`, commit
c46a0b3) passed, but one slow_cold sample read 0.124 LSB against 0.01 to 0.03
in the others, and signoff noted an operating point reached by ngspice's
transient fallback. At code 29 gmin and source stepping had both failed, and
the transient left that point 0.024 mA low. The deck now allows 200 Newton
iterations a sweep point (`itl2=200`), and the same 8 samples at slow_cold
gave 0.010 to 0.029 LSB with no fallback. `rshunt=1e9`, tried first, moved
the LSB at typical by 0.6 % and was dropped.

