# DAC replica hv device in triode at fast and hot

With the first replica loop, code 21 read +2.2 % at fast_hot against +0.6 % at
typical, and the drift over the trim sweep was -0.75 to +1.16 % at fast_hot
(schematic, trim bench, nominal sample).

Cause. The resistor chain set replica_top at mirror_gate plus 6.25 uA over
40 kohm, so replica_top fell with the thresholds to 0.63 V at fast_hot. The
replica hv gate follows vdd to 1.32 V, so its source wants to sit near the leg
hv sources at 0.61 V, and the device was left with 66 mV and in triode. Its
source sank to 0.56 V and the replica mirror saw a lower drain than the legs.
The lld_bias reference cascode had 85 mV at fast_hot for a similar reason. Its
gate sat 2.4 kohm times 100 uA above vbn, which left the tail unit device
0.27 V and the cascode only the rest of vbn (0.35 V).

Fix. The top resistor of the chain is replaced by a PMOS (Mlevel_shift, 20/1 um)
whose gate sits on level_hv, the source of a one-finger hv device with its
gate at vdd and 33 kohm to vss. The chain current flows through the PMOS, so
replica_top sits one VSG above a replica of the hv source and follows vdd
and the hv threshold as the legs do. The replica hv device now keeps at
least 342 mV over the whole trim sweep at fast_hot and 405 mV at typical. The
PMOS copy cascode above replica_top keeps 153 mV at slow_cold, as before. In
lld_bias, Rshift was cut to 1.6 kohm, so the reference cascode has 128 mV at
fast_hot and the unit drain 0.23 V.

The results are listed in the table below (schematic, `signoff sim
signoff/dalvcsel.toml trim --corner X --samples 0`, drift of the trimmed code
over -40 to 85 C, 1.08 to 1.32 V and vanode 3.0 to 3.6 V, relative to 27 C and
1.2 V).

| Corner | Drift before | Drift after | Replica hv VDS, worst |
|---|---|---|---|
| typical | -0.65 to +0.87 % | -0.36 to +0.50 % | 405 mV |
| slow_cold | -0.64 to +0.75 % | -0.34 to +0.40 % | 466 mV |
| fast_hot | -0.75 to +1.16 % | -0.40 to +0.72 % | 342 mV |
| slow_hot_low | not run | -0.39 to +0.43 % | 456 mV |

With 8 mismatch samples at typical, slow_cold, fast_hot and slow_hot_low
(`signoff sim signoff/dalvcsel.toml trim -j 2 --corner
typical,slow_cold,fast_hot,slow_hot_low --samples 8`), bias_trimmed is at most
2.28 %, the untrimmed error at most 3.18 %, code 0 gives 1.95 to 2.04 mA, code
31 7.79 to 8.17 mA, and the steps lie between 0.182 and 0.200 mA. The replica
hv device keeps 338 mV or more in every sample.

The rest of the drift at fast_hot comes from the hv device's drain: the leg hv
sources sit at isink (1.58 V) and the replica's at 0.94 V, and the replica hv
source is still 14 mV below the leg hv sources. The hv gates stay at vdd, so
the gate-drain rating of the power-up case is unchanged. The loop gain after
the change is in the note on the DAC loop stability.
