# Model pole fit missed below 50 MHz

The first run of the model bench fitted the two poles from 10 MHz to 2 GHz
and stopped at typical, because the fit missed the ratio of the transistor
response to the trial model by up to 2.68 dB and 10.7 deg, against the
bench's own bound of 0.5 dB and 5 deg.

Cause. The transistor response carries a resonance between 15 and 30 MHz.
The cathode bias-tee inductor (1 uH) resonates near 25 MHz with the isink
bypass capacitor of the DAC, and the VCSEL current dips there (1.4 dB at
25 MHz, typical). The model drives isink from an ideal sink with no
capacitance, so its response has no such resonance and the ratio keeps it.
Above about 1 GHz the transistor response also falls faster than two real
poles allow. A fit from 50 MHz to 2 GHz missed by 0.5 dB, and one to 3 GHz
by 1.2 dB.

Fix. The fit runs from 50 MHz to 1 GHz, which covers the IF band and the
-3 dB point. It then misses by at most 0.061 dB and 1.5 deg at all five
corners (`signoff sim signoff/dalvcsel.toml model`, extracted core with the
schematic bias tree and DAC). The model is therefore not meant for the VCSEL
current below 50 MHz, as the model document states.
