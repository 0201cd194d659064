# hv cascode length below the rated length

Every sg13_hv device of lld_dac was drawn at L = 0.45 um. The SG13G2 Process
Specification (Rev. 1.2, section 2.4) states the 3.3 V V_GS maximum of the
HV-NMOS for L_G of 0.6 um or more, and gives BVDSS (5.3 V least) at
10 x 0.45 um. The worst peaks in the supply-sequencing run were 2.19 V gate to
drain and 2.59 V drain to source (make sequencing, schematic, fast_hot, anode
rail first), well under the ratings, but the devices were shorter than the
length at which the rating is given.

Cause. The schematic used L = 0.45 um, the length at which the process
specification lists the HV-NMOS parameters, while the section rates V_GS only
from 0.6 um.

Fix. Every hv device is now 0.6 um long, with its width raised by 4/3 in
10 um fingers (the base leg 207 fingers, bit n 20 x 2^n fingers), so the leg
density and the hv source voltages stay as they were. The trim and loop
figures moved by less than 0.02 % and 0.3 deg at typical, slow_cold and
fast_hot (schematic, `signoff sim signoff/dalvcsel.toml trim loop --corner X
--samples 0`).
