# LVS of the unit-cell DAC: open diodes and decoupling plates

Three slips of the unit-cell drawing failed LVS (`signoff extract
signoff/lld_dac.toml lld_dac`), and each was found from the unmatched nets
that the match reports.

Cause. The transistor helper left out the via from the upper strip lane to
its stub whenever that net was also the gate net, so both diode-connected
devices (Mswitch_diode and Mlevel_hv) lost a drain. The decouplings over the
join columns reached their columns through Metal5 and TopMetal1 islands that
did not touch the plate when the column lay beyond the plate, which opened
the top plates of Cpmos_gate and Cswitch and the bottom plate of Cswitch.
When the decouplings were later stacked from just under the array, the vdd
island of Cpmos_gate overlapped the first strip of the vss sheet and shorted
vdd to vss.

Fix. The helper decides the via by the terminal, not by its net. Each plate
reaches its column by a Metal5 or TopMetal1 bridge drawn from the plate's
centre to the column, and the stack of decouplings starts 6 um under the
array, clear of the vss sheet.
