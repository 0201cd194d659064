# lld_bias layout

The bias tree is drawn by layout/lld_bias.tcl, which places the kit's Magic
generators (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) and draws every wire.
`make layout` writes build/layout/lld_bias.gds and adds the EXTBlock that
Magic leaves off rppd. The cell measures 106.2 um by 51.35 um (5 453 um2, the
area figure of `signoff run signoff/lld_bias.toml` at commit cfdb3a2). All
device sizes sit in one table at the top of the script.

![lld_bias](lld_bias_layout.png)

## 1 Floorplan

Six Metal4 trunks run up the left edge, one for each of vss, iref,
reference_gate, mirror_drain, copy_drain and vbd. Every row lies to their
right, and its lanes run out to them on Metal3, its gate lane on Metal2 and
its substrate rail on Metal1. The blocks are listed below from top to bottom.

| Block | Contents |
|---|---|
| cascode rows | Mreference_cascode (A) and Mcopy_cascode (B) in two rows of four 4-finger groups, A B B A over B A A B, a dummy finger at each row end, gates on iref |
| mirror row | Mreference (A) and Mcopy (B) as four 2-finger groups, A B B A, a dummy finger at each end, centred under the cascodes |
| enable | Mdisable in a row of its own, the inverter pull-down beside it on the same rail, the pull-up in its own well with an n tap (vdd) |
| resistors | Rsoft as four 30 um rppd segments on their side, joined head to head on Metal2, and Rshift beside the top segment |
| MIMs | Cvbn1 to Cvbn4 over the cascode rows and Ccascode over the right end of the mirror row |

The junction of Rshift and Rsoft (reference_gate) reaches the drain of
Mdisable by its Metal3 lane, and the last Rsoft head reaches a via stack
under Cvbn2. A TopMetal1 riser from there enters the top plate of Cvbn2, and
a TopMetal1 strap joins the four Cvbn top plates, so vbn is labelled on
TopMetal1. The MIM bottom plates (Metal5) join a Metal5 spine over the vss
trunk. Ccascode's top plate drops through a stack left of it onto the iref
band on Metal3. The ports vss, iref and vbd are labelled on their trunks
(Metal4), vdd on the n tap (Metal1) and en on the inverter gate strap
(Metal1).

## 2 Matching

Reference and copy share gate, source and row, so their groups interleave
in one row with a common centroid, and the cascodes repeat the pattern over
two rows with the order swapped. Each row ends in a dummy finger tied to the
rail, so every active finger sees a neighbour on both sides. The vss lane of
the mirror row is fed from its left end. Between groups it holds 0.3 ohm of
Metal3 (2.9 sq at 0.103 ohm/sq, the kit's worst value), which leaves the mean
source of A 15 uV under that of B, 0.02 % of the copy. No other wire carries
more than the 100 uA of one branch.

The mirror devices stay at 20 um by 1 um, the tail unit of the core, because
vbn sets both tails. Their mismatch gives the copy an absolute error with a
sigma of 1.35 % at each corner (30 samples a corner, extracted layout). The
trim removes that error, and the row holds its drift instead, as listed in
section 3.

## 3 Sign-off

`signoff run signoff/lld_bias.toml` at commit cfdb3a2 ended SIGNOFF PASS in
8.1 s of wall time on two cores. Its results are listed below.

| Item | Result | Source |
|---|---|---|
| DRC (the kit's KLayout deck) | no error | layout |
| LVS (Magic and netgen) | match | layout |
| area | 5 453 um2 (106.2 um by 51.35 um) | layout |
| extracted wiring capacitance | 552 fF | layout |
| bias_copy_drift, bias.copy_drift_pct <= 1 %, 8 samples | 0.96 % worst (fast_hot, sample 6), 0.20 % least | extracted layout |
| bias_copy_error, bias.copy_error_pct (printed) | -2.57 to 2.51 % | extracted layout |

With 30 samples a corner (`signoff sim signoff/lld_bias.toml bias --corner
typical,slow_cold,fast_hot --samples 30`, same commit) the drift reached
0.97 % at most, so the row holds with little margin. The drift follows the
copy error, because the error scales with gm/Id, which falls as the
temperature rises.

The bench holds vbd 0.579 V under vdd, as the DAC does at 1.08, 1.2 and
1.32 V on the whole IP at typical, so the supply sweep moves the copy drain.
At fast_hot without mismatch the copy moves 0.34 % from 1.08 to 1.32 V at
85 C and 0.37 % from 27 to 85 C at 1.2 V.

Extraction gives capacitance only. `make pex` merges the parallel fingers
into build/pex/lld_bias.spice as for the core. A scratch configuration equal
to signoff/dalvcsel.toml with lld_bias given that netlist ran ac, trim, loop,
power, function, offset and enable at typical, and every figure agreed with
the schematic of lld_bias to within 0.3 % (gm 25.571 mS, trim error 1.80 %,
phase margin 97.4 deg, pd_off_time 20.4 us).
