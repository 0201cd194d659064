# Power-down off time set by the DAC

The enable bench (`signoff sim signoff/dalvcsel.toml enable --corner
typical,slow_cold,fast_hot,slow_hot_low,slow_cold_high --samples 0`, commit
1759a10, extracted core, schematic of lld_bias and lld_dac) reads an off time of
17.6 to 24.3 us against 10 us, although vbn reaches 16 mV within 2 us of en
falling.

Cause. With en low the copy for the DAC stops at once, but the DAC has no
enable of its own yet. Its mirror gates then discharge only through their own
weak-inversion legs, so the sink current falls near 1/t (0.48 mA 5 us after
the edge and 0.15 mA after 11 us at typical). After the sink stops, the VCSEL
still charges the 10 nF cathode coupling capacitor, with a current near
0.5 nC / t, which alone takes about 5 us to fall under 0.1 mA.

No change was made in lld_bias. A scratch configuration outside the project
gated the DAC's code inputs and base soft start with en through ideal bench
sources and opened the level-shift leg, as the DAC's own enable is planned.
With it, the same bench read an off time of 9.49 us at typical, 9.01 at
slow_cold, 9.94 at fast_hot, 9.00 at slow_hot_low and 8.79 at slow_cold_high,
and pd_current 1.67 uA at typical. These are estimates only. The margin at
fast_hot is 0.06 us, so the DAC's soft start must stop the sink within about
3 us of the edge.

A larger Rsoft moves the tails later but not the sink. With the same scratch
configuration, 124 kohm gave 9.39 us at typical and 9.78 us at fast_hot, and
249 kohm gave 8.91 and 8.88 us, while vbn then settles too late after
power-up (note on tail gate leakage), so Rsoft stays at 62 kohm.

Fix. Once the DAC had its own enable, the same bench on the whole IP (all
three blocks extracted, commit f889882 with the DAC's soft start as drawn)
read 10.74 us at typical, 10.09 at slow_cold, 11.27 at fast_hot, 9.80 at
slow_hot_low and 9.88 at slow_cold_high. Probes of the cathode inductor
current showed the sink under 0.1 mA 3.5 us after en fell at typical, and
the VCSEL then needed about 7 us more to charge the cathode capacitor. The
tails stop within about 1 us, so their 0.17 V step on outn lifts the
cathode while the sink still holds the laser current, and it does not
shorten the tail. A larger Rsoft in lld_bias moved the figure by less than
0.5 us either way.

The DAC's soft-start resistors were cut from 960 um to 320 um of rppd
(493 to 165 kohm, an RC of 0.67 us with the 4 pF plates), so the sink stops
within 1.5 us. The ramp of a code change is still over several periods of
the 25 MHz cathode resonance. `signoff sim signoff/dalvcsel.toml enable`
at commit 1ab48a4 then read 8.85 us at typical, 8.56 at slow_cold, 9.07 at
fast_hot, 8.33 at slow_hot_low and 8.46 at slow_cold_high, with the peak
after en rises at 100.9 to 101.7 % of the settled current. The remaining
7 us belongs to the off-chip coupling capacitor and the laser, so the
margin at fast_hot is 0.93 us.
