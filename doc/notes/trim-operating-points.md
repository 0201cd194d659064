# Trim bench operating points that did not converge

With the drawn-up DAC in place, the trim bench stopped at typical (code 7) and
in one fast_hot and one slow_cold mismatch sample. ngspice failed gmin and
source stepping with "trouble with djunction", or warned of a singular matrix
at outn before it recovered.

Cause. Every operating point of the search starts from zero. The VCSEL
junction in series with a high-impedance current sink leaves Newton with an
exponential against a flat characteristic, and the legs of the bits that are
off leave nodes held by leakage alone.

Fix. The trim deck sets `rshunt=1e9` and `noopiter` and gives starting values
(.nodeset) to the anode, the cathode, isink, outp and outn. With the final DAC,
`rshunt=1e12` still left a singular matrix at an off leg's hv source in one
sample, and the first plain Newton step met one at outp in another, which
noopiter skips by going straight to gmin stepping. The two sessions of the bench
are now compared at the trim point to the solver's tolerance, 1e-4, in place
of 1e-6, which one fast_hot sample missed by 1.2e-6. All 24 runs (three
corners, eight samples) then gave figures, and so did 48 more under two other
seeds (`signoff sim ... trim --seed 1` and `--seed 2`).

With the replica referenced to a replica of the hv source, the planted fault of
reversed code pins left two slow_cold samples without figures. In both, the
dynamic gmin stepping of one op met a singular matrix at the hv source of an
off leg (bit4_hv, base_hv), retried the step and completed. The bench had
refused the warning itself, so the fault's row gave no value instead of
failing. A singular-matrix warning is now excused only when it falls inside a
gmin stepping that completes. Any other, or one whose stepping never
completes, still refuses the run. 10 nS in place of 1 nS to ground also
removed the warning, but it moved code 31 by -0.16 % at typical (8.0175 to
8.0043 mA), far more than a shunt should, so it was not kept. With the change, the
faulted trim row gave a figure in all 24 runs (three corners, eight samples)
and missed dac_step_min in every one (at most -5.47 mA).
