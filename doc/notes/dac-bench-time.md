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
