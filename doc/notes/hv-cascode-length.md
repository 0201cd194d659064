# hv cascode length below the rated length

Every sg13_hv device of lld_dac is drawn at L = 0.45 um. The SG13G2 Process
Specification (Rev. 1.2, section 2.4) states the 3.3 V V_GS maximum of the
HV-NMOS for L_G of 0.6 um or more, and gives BVDSS (5.3 V least) at
10 x 0.45 um. The supply-sequencing run judges these devices against 3.3 V
gate to drain and 5.3 V drain to source. Their worst peaks were 2.19 V gate to
drain and 2.59 V drain to source (make sequencing, schematic, fast_hot, anode
rail first).

Cause. The schematic uses L = 0.45 um, the length at which the process
specification lists the HV-NMOS parameters, while the section heading rates
V_GS only from 0.6 um.

Fix. None in this run, since the DAC schematic is outside it. Either the hv
cascodes go to L = 0.6 um, with the DAC compliance and trim rows rerun, or the
design keeps every hv gate-drain voltage well below 3.3 V at L = 0.45 um and
says so in the datasheet.
