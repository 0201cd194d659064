# o1 coupling of the stacked stage 2 column

The stage 2 column puts the drain trunk on Metal3 and Metal4 and the source
trunk on Metal5 and TopMetal1 above it. The gate lanes of every row pass
under the column on Metal2, on their way to the o1 columns. The first
extraction of the column (`signoff extract signoff/lld_core.toml lld_core`)
raised the coupling of o1p to outp from 22.5 fF to 32.2 fF, and o1p from
267 fF to 282 fF in all.

Cause. The drain trunk's Metal3 lay one level above the gate lanes over the
whole 23.4 um of the column, so stage 2's own drain coupled to its gate,
which is Miller capacitance on the node that sets the dominant pole.

Fix. The drain trunk leaves out its Metal3 from 0.2 um to 2.1 um above each
row's diffusion, over the band of gate lanes, and keeps its Metal4 across.
The coupling fell to 28.3 fF and o1p to 278 fF. The gaps take a fifth of
the trunk's length beside the rows and raise the drain path by 0.021 ohm
lumped and 0.007 ohm fed along, which the estimate includes.
