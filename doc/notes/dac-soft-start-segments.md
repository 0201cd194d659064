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

Same cause in the whole-IP benches. With the hv cascode drawn in parts,
the model bench's input sweep met a singular matrix at a chain head
(xdut.xdac.net_7_7_148_08) at typical and slow_hot_low. ngspice recovered by
gmin stepping, but the bench fails on any singular warning (CI run of commit
28ebfb3). Its three transistor decks now keep the same 1 pS. The codes bench
keeps no shunt; it meets singular matrices at chain heads at every corner and
one transient-op fallback at slow_cold (CI run of commit a18705b).

Test of the cause. Each chain of the merged extraction of a18705b was
replaced by one rppd of the summed length (101 rppd became 14), with the
shunt taken out of the model bench. The model bench then ran at typical and
slow_hot_low with no singular warning, and the codes bench at typical,
slow_cold and fast_hot had no chain-head warning and no transient fallback.
Warnings remained only at the NAND stack node seg1_stack1, noise nodes
of two MOS, two lld_bias nodes, base_drive and isink. These were `signoff sim` runs
on a copy of the netlist, outside CI. So one device a resistor is the design
fix. Magic's own rppd generator with `snake 1` (w 0.5, l 56, nx 10) did not
give it: extracted alone, it came out as one rppd with both ends on the same
net, l = 1.13 mm and a negative width. The fix needs a bent resistor that
extracts as one device, or a shorter straight rppd with a soft-start MIM.
