# Soft-start chains that read as singular in the extracted DAC

The schematic of the DAC built from one unit cell sweeps every code of the
dac bench with no warning in all 24 mismatch runs. The extracted DAC did not:
at slow_cold, 3 of 8 samples met singular-matrix warnings at the heads of the
soft-start rppd chains (nets such as net_0_2_204_51), gmin and source
stepping failed at one sweep point, and ngspice fell back to a transient
operating point, which took over 12 minutes a run (`signoff sim
signoff/lld_dac.toml dac --corner slow_cold --samples 8`, commit 0906771 with
the drawn DAC). `option itl2=200` did not change that.

Cause. The layout draws each 560 um soft-start rppd as ten segments of 56 um
joined head to head, so each chain has nine inner nodes that carry no current
at DC and reach a rail only through the drive gate. The kit's resistor model
(r3_cmc) pinches a segment to almost no conductance when a Newton step puts a
large voltage on it, and a chain head between two pinched segments is then a
floating node.

Fix for now. The dac bench adds 1 pS from every node to ground (`option
rshunt=1e12`), with its reason beside it. With it, the same samples swept
with no warning and no fallback, and the unit currents move by picoamps. The
design fix (fewer, longer segments, or a shorter rppd with a soft-start MIM)
is not made yet and stands in signoff/pending.
