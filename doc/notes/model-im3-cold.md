# Model IM3 above -40 dBc with cold slow devices

The model bench gives an output IM3 of -38.3 dBc at slow_cold and -39.4 dBc
at slow_cold_high, against the stretch figure of at most -40 dBc for two
tones near 200 MHz totalling 100 mVpp. It meets it at typical (-43.2 dBc),
fast_hot and slow_hot_low (commit db593a3, `signoff sim
signoff/dalvcsel.toml model`).

Cause. The model follows the transistors here. The third-order coefficient
that the bench fits to the DC transfer of the IP rises from 13.9 per V^2 at
typical to 24.1 with ss devices at -40 C, where the transconductance is
highest too (37.1 mS against 29.7 mS). The thd row has its worst figure at
slow_cold for the same reason. A single two-tone run of the whole IP on
transistors (extracted core, schematic bias tree and DAC, not part of any
bench) gave -38.9 dBc at slow_cold and -43.8 dBc at typical, 0.6 dB below
the model at both.

Fix. None. The figure is a stretch row, which is printed and gates nothing,
and THD at 100 MHz stays within its 3 % there (1.82 % at worst in the CI run
named in the README). The miss stands in signoff/pending with its figures.
