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

A later run with the real DAC took exactly 10 ns steps again. Each step landed
on a whole number of periods of both the 100 MHz IF and the 2 GHz pacer, so
neither sine was seen by the error control and the input read as zero. The
pacer now runs at 1.97 GHz and the print step is 7 ns, so no step falls on a
whole period. The run keeps about 25 k points at every corner, and the THD and
gm of the function bench agree with the thd bench to 0.2 % (schematic,
typical, slow_cold and fast_hot).
