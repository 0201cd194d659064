# Stability of the DAC replica loop

The replica leg, the chain and mirror_gate form the one feedback loop of the
IP. The loop bench (`tools/loop.py`, bench loop) breaks it at the drain of
the replica hv device. A 0 V source in series with that drain and a current
source into replica_top leave the operating point as it is. One AC run drives
the series source and a second the shunt source, and the two are combined as
in "Striving for small-signal stability" (Tian, Visvanathan, Hantgan,
Kundert), section on the general loop gain. The bench runs lld_bias and
lld_dac at code 21, with the bench VCSEL load on isink and 25.5 ohm from vdd
to outp and outn in place of the core.

The figures after the replica fix are listed in the table below (schematic,
`signoff sim signoff/dalvcsel.toml loop --corner X`, nominal sample).

| Corner | Phase margin | Unity-gain frequency | DC loop gain |
|---|---|---|---|
| typical | 97.5 deg | 4.32 MHz | 23.3 dB |
| slow_cold | 94.0 deg | 4.79 MHz | 23.2 dB |
| fast_hot | 101.3 deg | 3.55 MHz | 23.3 dB |
| slow_hot_low | 100.8 deg | 2.49 MHz | 22.4 dB |

No compensation was needed. The node replica_top carries the output
resistance of the PMOS copy cascode and of the replica hv device, and its pole
dominates. The poles of cascode_gate and mirror_gate lie well above the unity
crossing, because the chain now feeds cascode_gate from the low resistance of
the level-shift PMOS. The first loop, with the 33 kohm top resistor, gave
90.1 deg at 3.75 MHz and 22.9 dB at typical, and 83.7 deg at slow_cold, from
the same bench.

The code changes which mirror gates carry a channel, so codes 0 and 31 were
also run once, at slow_cold and fast_hot, with the code constant of a copy of
the script changed. The lowest margin was 88.9 deg at 6.65 MHz (code 0,
slow_cold), and code 31 gave 95.1 and 103.0 deg.
