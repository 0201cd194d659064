# Negative power-down current at cold corners

The first enable bench took pd_current as the vdd supply current less
100 uA, averaged over the last 500 us of the off time. In the scratch run
with the DAC gated by en (note on the off time) it read -0.29 uA at
slow_cold and slow_cold_high.

Cause. After the sink stops, the VCSEL keeps charging the cathode coupling
capacitor with a current near 0.5 nC / t. That current enters outn and leaves
the IP by vdd through RD2, so the supply delivers less than the IP draws. At
cold corners the IP itself leaks only a few nA.

Fix. The bench adds the mean coupling-probe current back (the current that
enters outp and outn) and prints it as pd_probe_ua. The off time is 2 ms, so
the correction stays near 0.3 uA. With it the same runs read 0.006 uA at both
cold corners and 1.67 uA at typical.
