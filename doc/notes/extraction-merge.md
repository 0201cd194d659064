# Extraction merge of DAC units and MIM plates

`make pex` writes Magic's extraction of each block again with its parallel
devices merged (tools/merge_fingers.py), and every bench of the whole IP
simulates that netlist. MOS devices that share all four nets, the model, the
length and every other parameter are one device electrically, whether they
are fingers of one transistor or units of different instances, so each such
set becomes one device with ng fingers and summed width, junction areas and
perimeters. Lengths and other parameters are compared by value, so 2u and
2.0u agree. This joins the units of one DAC group once they share every
terminal (architecture, section 9.2). Units of groups with different gate or
drain nets stay apart.

## 1 MIM plates

Magic writes every plate as its own cap_cmim, top plate first
(`X30 isink vss cap_cmim l=30u w=30u`). In the kit's model a plate is 55 mohm
in series with a capacitor of CJ w l + 2 CJSW (w + l), with CJ = cap_carea
(1.5 fF/um2 at typical) and CJSW = 40 aF/um. Plates on the same top and
bottom nets are therefore written as one plate whose w and l keep both the
summed area and the summed perimeter: w + l is the sum of w + l and w l the
sum of w l over the plates. The two roots are real for any set of rectangles.
The 30 plates of 30 by 30 um on isink become one plate of 1784.87 by 15.13 um,
and an AC run of both on the kit's model gave 40.644 pF each. Plates on other
nets, or with their plates the other way round, stay apart, and a plate alone
is written as Magic wrote it.

The kit's netgen setup adds area and perimeter of parallel cap_cmim, so the
merged netlist still matches the schematic. In the mismatch library each
plate is scaled with a sigma of 1 % over the square root of its area, so the
variance of the summed capacitance is proportional to the total area, the
same for one merged plate as for its parts. The 55 mohm of the merged plate
gives 2 fs on the 40.6 pF of isink.

## 2 Device counts

The table below gives the devices of each block in Magic's extraction, after
the earlier merge of fingers (commit de86c8b) and after this merge (commit
5173ff3). Each cap_cmim holds a resistor, a capacitor and an inner node.

| Block | Item | Magic | Fingers merged | Fingers and plates merged |
|---|---|---|---|---|
| lld_dac | MOS | 2 671 | 182 | 182 |
| lld_dac | cap_cmim | 55 | 55 | 8 |
| lld_dac | rppd | 67 | 67 | 67 |
| lld_dac | wiring capacitors | 2 083 | 2 083 | 2 083 |
| lld_bias | MOS | 50 | 9 | 9 |
| lld_bias | cap_cmim | 5 | 5 | 2 |
| lld_core | MOS | 976 | 7 | 7 |

The present DAC switches every unit at its source, so each unit keeps a
mirror drain and a switch drain of its own, no two units share all four nets,
and the MOS count does not fall. The DAC of section 9.2 joins the units of a
group at every terminal, and the merge then leaves one mirror and one cascode
a group.

## 3 Figures

The ac and trim benches were run once at typical on the present blocks with
both netlists (`signoff sim signoff/dalvcsel.toml ac --corner typical
--samples 0`, likewise trim). The results are listed below.

| Figure | Fingers merged (de86c8b) | Fingers and plates merged (5173ff3) |
|---|---|---|
| ac.gm_ms, codes 0, 21, 31 | 25.491, 29.68, 30.257 | 25.491, 29.68, 30.257 |
| ac.f3db_mhz, codes 0, 21, 31 | 661.67, 671.88, 673.18 | 661.67, 671.88, 673.18 |
| ac.rout_ohm at -40, 27, 85 C | 42.742, 49.504, 55.375 | 42.742, 49.504, 55.375 |
| trim.code | 20 | 20 |
| trim.error_pct | 1.7561 | 1.7531 |
| trim.untrimmed_error_pct | 2.5412 | 2.5435 |
| trim.i_code0_ma | 1.9736 | 1.9736 |
| trim.i_code31_ma | 8.0851 | 8.0854 |
| trim.step_min_ma, step_max_ma | 0.19672, 0.19731 | 0.19673, 0.19731 |
| trim.replica_vds_mv | 398.84 | 398.84 |

Every ac figure is the same to the digits printed, and so is the thd bench
(0.99243 %, 28.884 mS). The trim figures differ by at most 0.3 uA at 8 mA
(4 parts in 100 000), inside the relative tolerance of 1e-4 to which each
operating point converges. The two sessions of the trim bench agree only to
that tolerance on one circuit (note on trim operating points). The enable
bench moved its off time from 8.847 to 8.865 us, because the crossing is
read between time points of up to 2 us that the solver places anew.

The merge is no time lever on the present DAC. One thd run at typical took
193 s before and 213 s after, the second with another simulation on the
machine, and the ac and trim runs took the same time within 10 %.
