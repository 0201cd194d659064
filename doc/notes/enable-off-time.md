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
