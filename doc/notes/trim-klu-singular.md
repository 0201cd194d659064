# Singular-matrix warnings of the trim ops under KLU

With the DAC built from one unit cell, every node of the DAC conducts to a
rail in both states of a group, and the trim script no longer excuses a
singular-matrix warning inside a completed gmin stepping. The trim bench then
stopped at typical on warnings at xdut.xbias.copy_drain, xdut.vbn and other
nodes of the core and bias tree (schematic, `signoff sim
signoff/dalvcsel.toml trim --corner typical --samples 0 --schematic`, commit
3745387). Each came from the plain Newton step with which ngspice begins an op
from zero.

With noopiter back in the deck, which goes straight to gmin stepping, the
run still met warnings inside the stepping. With 0.1 nS from every node to
ground (rshunt=1e10) as well, 12 of the 24 mismatch runs at typical, slow_cold
and fast_hot still stopped, each on one warning at a different place: the
internal noise node (NOI) of a drive-gate device, a unit cascode or a PMOS
copy, an internal node of an rppd, and once at seg1_gate and seg3_gate. Every
stepping completed, and the same ops converge without a warning in the dac
bench's code sweep.

Cause. The configuration of the whole IP selects KLU for the transients of
the extracted blocks, so the trim ops ran on KLU as well. PSP gives every
device an internal noise node whose only DC conductance scales with its
channel conductance, and a device deep in cut-off (the middle devices of an
off series stack in the drive gates, at some gmin step) leaves it nearly
unconnected. KLU reported such pivots as singular where ngspice's own sparse
solver does not. rshunt also moved every code current by 0.02 % at 0.1 nS and
0.16 % at 1 nS, so it was dropped.

Fix. The trim deck keeps noopiter and selects `option sparse` for its ops,
with no rshunt. All 27 runs at typical, slow_cold and fast_hot (8 samples and
the nominal one each) gave figures with no warning. Both sessions of the
nominal run at typical took 31 s, where KLU had taken 42 s for the search
session alone. bias_trimmed read 0.91 to 2.45 %, code 0 1.96 to 2.08 mA, code
31 7.98 to 8.34 mA, steps 0.190 to 0.207 mA (`signoff sim
signoff/dalvcsel.toml trim --corner typical,slow_cold,fast_hot --schematic -j
2`, commit 0906771).
