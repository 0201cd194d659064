# Switching level that did not track the replica's cascode gate

The DAC built from one unit cell switches each group at the gate of its lv
cascodes, which sits on switch_level through the group's soft start when the
group is on. switch_level came first from its own leg, a 25 uA PMOS copy into
a diode-connected lv NMOS (4 by 1 um, the unit mirror's density) and 1.8 kohm
of rppd in series, with the replica's cascode on cascode_gate from the chain.
In operating points of the DAC alone (100 uA sunk from vbd, isink at 1.0 V,
schematic, scratch decks at commit 3745387 with the replica cascode moved back
to cascode_gate), switch_level sat 1.7 mV under cascode_gate at typical, 4.2 mV
over it at slow_cold, 6.0 mV under at fast_hot and 13.7 mV under at
slow_hot_low. Over -40 to 85 C and 1.08 to 1.32 V at one process the gap
moved by 12 to 17 mV, and code 21 drifted by -1.8 to +2.5 %, against -0.3 to
+0.7 % with the group gates on cascode_gate itself.

Cause. The unit mirror (31 by 1 um at 193.5 uA) works at the knee of its
output curve, with 0.11 to 0.15 V on its drain, so its current moves by about
2.5 % for 10 mV on its drain. Every millivolt between the group gates and the
replica's cascode gate goes straight into the unit current. A diode at VDS
equal to VGS does not follow a mirror at the knee over temperature, and a
cascoded copy of the sink stack did no better, because the sink's share of
the copy current moves with the narrow-width effect of its 1 um finger.

Fix. The replica's cascode gate is on switch_level as well, so the replica
and every group that is on see one cascode gate, and the units copy the
replica whatever switch_level is. cascode_gate now biases the sink cascode
only. The level leg is kept as planned and sets the mirror drains near
0.13 V. Code 21 then drifted by -0.5 to +0.8 % over the same sweep at
typical, slow_cold and fast_hot. The charge that a group draws while it turns
on now dips the replica too, and the replica loop restores the current of the
groups that stay on.
