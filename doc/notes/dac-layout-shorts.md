# Shorts in the first drawn DAC

The first complete drawing of lld_dac failed LVS with the ports vdd and vbd
shorted, and replica_top on the same net (`signoff extract
signoff/lld_dac.toml lld_dac`).

Cause. Two slips joined the nets. The resistor row started at the left edge
of the periphery, where the vdd, vss and replica_top trunks come down to the
top bus, so the Metal4 stub of the vbd end of Rpmos fell on the vdd trunk.
In the hv rows the gate of the replica cascode climbed to the vdd gate line
on Metal3 beside its pad, and the replica's drain lane, which runs out to
the replica_top trunk on Metal3, crossed that climb.

Fix. The resistor row starts right of the left trunks, and only the rows
below the top bus, which the trunks do not reach, start at the edge. The
replica's gate climbs on Metal4 and drops to the gate line through Via3. A
third fault of the same drawing left the turnaround decoupling with both
plates open, because it stood beyond the right end of the bus tracks. It now
lies left of the array, its plates on the pmos_gate and vdd trunks.
