# Function bench sampled too coarsely

The function bench first ran its 18.4 us power-up transient with no maximum
step. During the sine the steps grew to 1 ns, and the FFT script refused the
waveform, because 1 ns does not resolve the tenth harmonic of 100 MHz.

Cause. ngspice keeps one maximum step for the whole run, and the IF sine alone
did not hold the step down. A maximum step of 5 ps over the whole run would
have cost about 3.7 million points.

Fix. An unconnected 2 GHz sine on a 1 pF capacitor starts with the IF sine,
and its truncation error holds the step near 17 ps from then on. The run takes
about 25 k points, and the fundamental agrees with the thd bench, which starts
from the operating point at 5 ps steps.
