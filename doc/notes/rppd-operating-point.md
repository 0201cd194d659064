# Operating points that stop in DAC sweeps

Sweeps that alter the code pins, supply and temperature between operating
points stopped at some points with "timestep too small" at the VCSEL diode, for
example code 19 to 20 at fast with mismatch seed 6. The failed point left the
previous current in the vector, so only a missing second field showed it.

Cause. The same sequence converged with ideal resistors in place of rppd, and
every failure came with r3_cmc "vmax" warnings, so the rppd model is the
trigger. It adds to the high-impedance nodes of the off legs.

Fix. The block sweeps during the DAC design ran with `.option rshunt=1e12
gmin=1e-13` and reran a failed point with `.option noopiter`. The project's
trim bench takes `rshunt=1e12` and starting values for the VCSEL nodes, and
fails outright on any point that does not converge (see the note on the trim
bench's operating points).
