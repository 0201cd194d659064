# dalvcsel linear VCSEL driver

## 1 Description

dalvcsel is a linear VCSEL driver IP for the uplink of an IF-over-fiber
remote antenna unit, built in IHP SG13G2. It turns a differential IF voltage
of 100 to 300 MHz into VCSEL modulation current, and it sinks a trimmed DC
bias of 2 to 8 mA that keeps the laser above threshold.

The signal path is an open-loop cascade of two resistively degenerated NMOS
differential pairs on sg13_lv at 1.2 V. Stage 1 has rppd loads and sets the
gain. Stage 2 has rsil loads with a short rppd segment in series and sets a
differential output resistance near 50 ohm. The VCSEL is AC-coupled to outp
and outn. Its bias comes from a 5-bit current sink of 41 units of 193.5 uA
under one sg13_hv cascode, whose code is a static pin bus. The three upper
code bits are decoded into seven segments of 4 units, so a one-code step
swaps at most 3 units against 4 and the bias moves monotonically, and a cascoded NMOS mirror tree sets every current of the IP from a
100 uA reference. Pin en powers the IP down to a few microamps.

Main figures, each at every corner of section 6:

- transconductance at 100 MHz of 15 mS or more into the VCSEL
- upper -3 dB frequency of 450 MHz or more
- differential output resistance of 35 to 70 ohm
- THD of 3 % or less at 100 MHz with a 100 mVpp input
- bias of (10 + code) x 193.5 uA, within 5 % of 6 mA after one trim
- core power of 22 mW or less at typical, VCSEL current excluded
- power-down current of 10 uA or less at typical, and the VCSEL current under
  0.1 mA within 10 us of en falling

## 2 Block diagram

The signal path runs left to right, and the bias path below it.

```
            +-----------+  o1p/o1n  +-----------+  outp --||-- anode --L-- vanode
 inp/inn -->|  stage 1  |---------->|  stage 2  |  outn --||-- cathode         |
            | rppd load |           | rsil load |                 |  VCSEL  ---+
            +-----+-----+           +-----+-----+                 L
                  | tail1 3 mA            | tail2 12 mA           |
                  +------------+----------+                     isink
                               | vbn                              |
 iref 100 uA -->  lld_bias (mirror tree) --- vbd --->  lld_dac ((10 + code) x 193.5 uA)
                        ^                                 ^     ^
                        en                                en    code4..code0
```

The IP contains the three blocks below, each drawn, and every figure of
section 6 comes from their extracted layouts (capacitance only).

| Block | Contents | Size |
|---|---|---|
| lld_core | both pairs, RD1, RS1, RD2 with its rppd segment, RS2, both tails | 119.5 x 344.2 um |
| lld_bias | cascoded reference for iref giving vbn through an enable RC, a 100 uA copy for the DAC (vbd), power-down switch, decoupling | 106.2 x 51.35 um |
| lld_dac | replica unit with its level shift, switching-level leg, base of 10 units, seven 4-unit segments, bits of 1 and 2 units, one shared hv cascode, code gates and decoder, drive gates with soft starts, isink bypass | 225.8 x 445.5 um |

## 3 Pins

The pins of the IP are listed below.

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | core supply |
| vss | ground | 0 V | ground and substrate |
| inp, inn | input | common mode 0.75 to 0.85 V | IF input, DC-coupled |
| outp, outn | output | near vdd - 0.17 V at rest | modulation output, AC-coupled to the VCSEL anode and cathode |
| isink | output | 0.8 to 3.6 V settled | bias sink, through the cathode inductor |
| iref | input | 100 uA into the pin | reference current |
| en | input | 0 or vdd | enable, high = on; low powers the IP down |
| code4 to code0 | input | 0 or vdd, static | bias code, code4 is the MSB |

The IP holds no ESD protection, because every pin is meant to be wired
inside the host chip.

## 4 Absolute maximum ratings

The ratings below follow from the devices that each pin reaches, as the SG13G2
Process Specification gives them (section 2.1 for sg13_lv, section 2.4 for
sg13_hv). The IP was simulated within the recommended conditions of section 5
only, and in the power-up runs of section 5.2.

| Pin | Rating | Device that sets it |
|---|---|---|
| vdd | 1.65 V | sg13_lv gate to source |
| inp, inn, en, code4 to code0, iref | vss to vdd | sg13_lv gates |
| outp, outn | 2.0 V drain to source of stage 2 | sg13_lv drain to source |
| isink | vdd + 3.3 V, and 5.3 V at most | sg13_hv gate to drain (the hv gates sit at vdd), sg13_hv drain to source |

## 5 Recommended operating conditions

### 5.1 Conditions

The IP meets section 6 over the conditions below.

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| core supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| anode rail vanode | 3.0 | 3.3 | 3.6 | V |
| input common mode | 0.75 | 0.80 | 0.85 | V |
| source resistance, each input | | 50 | | ohm |
| input swing, differential | | 100 | 100 | mVpp |
| IF frequency | 100 | | 300 | MHz |
| reference current into iref | | 100 | | uA |
| code pins and en | 0 | | vdd | V |

The VCSEL is AC-coupled through 10 nF on each side, and the anode and
cathode are fed through 1 uH bias-tee inductors, the cathode one to isink.
Every figure of section 6 was simulated with this load and a VCSEL of 1 mA
threshold, 1.6 V turn-on, 50 ohm series resistance and 0.5 pF.

### 5.2 Power-up

While the anode rail ramps, the cathode coupling capacitor passes C dV/dt
through the VCSEL on top of the bias. The anode rail must therefore come up
before vdd, or rise no faster than 0.060 V/us (55 us for 3.3 V). With vdd
first and a 10 us anode ramp, the VCSEL current peaked at 8.98 to 9.72 mA
for a 6 mA bias. With the anode rail first it never rose above its settled
bias. In either order no hv cascode saw more than 2.64 V from drain to source
or 2.19 V from gate to drain, and no stage 2 device came near its rating
(`make sequencing`, doc/runs/sequencing.md, extracted core with schematic
bias and DAC, at typical, slow_cold and fast_hot).

The code pins are static. A code change ramps the sink current through the
soft start of each bit, an RC of 165 kohm and 4 pF (0.67 us), many periods of
the resonance of the cathode inductor with the isink bypass (near 25 MHz).
The 10 to 90 % time of a code change was measured only with the first soft
start of 2 us (0.66 to 1.37 us, note on the DAC soft start), not with the
present one.

### 5.3 Power-down

Pin en is high for normal operation and may follow vdd at power-up. With en
low the IP draws a few microamps from vdd beyond the 100 uA reference, which
the host may keep forcing into iref. The tails of both pairs follow en
through an RC of about 2 us, and every group of DAC units, the base
included, follows its soft start, so neither edge kicks the cathode inductor or the coupling
capacitors. The VCSEL current then falls below 0.1 mA within 10 us, most of
which is the cathode coupling capacitor charging through the laser after the
sink has stopped (about 7 us with the load of section 5.1). After en rises,
the bias returns without overshoot. The table below gives the figures of the
enable bench (power-up, en low for 2 ms, en high again, code 21), from the
CI run named in section 6.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| vdd current with en low | less the 100 uA reference, late in a 2 ms off time | 0.017 (slow_cold) | 2.19 | 71.2 (fast_hot) | at most 10 uA at typical | extracted |
| off time | en falling until the VCSEL current stays under 0.1 mA | 7.54 (slow_cold_high) | 7.63 | 7.96 (slow_hot_low) | at most 10 us | extracted |
| peak after en rises | against the settled current before en fell | 100.6 (slow_hot_low) | 101.0 | 101.0 (typical) | at most 110 % | extracted |
| error 100 us after en rises | largest deviation over 100 to 110 us | 0.00002 (slow_cold) | 0.00007 | 0.00013 (fast_hot) | at most 2 % | extracted |

The power-down current is bound at typical only. At fast_hot the off tails
of the core leak about 54 uA and the DAC's power-down tie feeds about 16 uA
through the off units. Every path from vdd to vss in power-down is
listed with its current in the README, section 2.3.

### 5.4 Operating area

THD of the VCSEL current rises as the bias code falls, because the same input
then swings the laser current closer to zero. The THD of section 6 is
specified at code 21 with 100 mVpp. At any other code, the differential input
must stay at or below the limit of the table below, which keeps THD within
3 % at 100 MHz at typical, slow_cold and fast_hot. Between two codes of the
table, the limit of the lower code applies.

The table below gives the largest input for 3 % THD at each corner, and the
limit, which is the lowest of the three.

| Code | Bias at typical (mA) | typical (mVpp) | slow_cold (mVpp) | fast_hot (mVpp) | Limit (mVpp) |
|---|---|---|---|---|---|
| 0 | 2.005 | 83 | 65 | 104 | 65 |
| 5 | 2.976 | 133 | 103 | 166 | 103 |
| 10 | 3.946 | 160 | 121 | 201 | 121 |
| 21 | 6.081 | 177 | 132 | 223 | 132 |
| 31 | 8.020 | 180 | 134 | 227 | 134 |

A 100 mVpp input therefore needs code 5 (3.0 mA) or more. Limits above 100
mVpp lie outside the conditions of section 5.1, where only THD was run. At
100 mVpp, THD exceeded 3 % at codes 0 to 3 at slow_cold (3.48 % at code 3)
and at codes 0 and 1 at typical, stayed under it at every code at fast_hot,
and fell with every code run at every corner. The limits come from `make
area-record` (doc/runs/operating_area.md) at commit 3286297, on the extracted
core with lld_bias and lld_dac as schematics, with no mismatch. The bias
column is the operating point of `make gm-record` (doc/runs/gm_code.md). At
code 21 and typical, the 8 mismatch samples of section 6 spread THD from 0.93
to 1.06 % about the nominal 0.995 %. THD fell with frequency from 100 to 300
MHz at typical and code 21 (doc/runs/thd.md), which is why the limits are
taken at 100 MHz. No other frequency was run for them.

## 6 Electrical characteristics

The figures below come from the `signoff run signoff/dalvcsel.toml` that `bash .ci/run` made in a fresh clone of commit a18705b, which ended SIGNOFF PASS. The corners are typical (tt, 1.2 V, 27 C, vanode 3.3 V, vcm 0.80 V),
slow_cold (ss, 1.08 V, -40 C, res and cap wcs, 3.0 V, 0.75 V), fast_hot (ff,
1.32 V, 85 C, res and cap bcs, 3.6 V, 0.85 V) and two of the project's own:
slow_hot_low (ss, 1.08 V, 85 C, res and cap bcs, 3.0 V, 0.75 V) and
slow_cold_high (ss, 1.32 V, -40 C, res and cap bcs, 3.6 V, 0.85 V). Unless
stated, the code is 21 and the input is 100 mVpp at 100 MHz. Min and max are
over every corner of the row, and over 8 fixed-seed mismatch samples a corner
where the row says so. Every transistor figure comes from the extracted
layouts of all three blocks (capacitance only), and the model rows from the
model.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| transconductance | 100 MHz, lowest of codes 0, 21 and 31 | 18.71 (slow_hot_low) | 25.52 | 31.86 (slow_cold) | at least 15 mS | extracted |
| transconductance from power-up | 100 MHz, 100 mVpp, transient | 21.35 (slow_hot_low) | 28.88 | 35.37 (slow_cold) | at least 15 mS | extracted |
| upper -3 dB frequency | of the transconductance | 605 (slow_cold) | 662 | 734 (slow_hot_low) | at least 450 MHz | extracted |
| differential output resistance | 100 MHz, at -40, 27 and 85 C | 38.01 (fast_hot, -40 C) | 42.74 to 55.37 | 61.93 (slow_cold, 85 C) | 35 to 70 ohm | extracted |
| THD of the VCSEL current | 8 samples a corner | 0.63 | 0.93 to 1.06 | 1.76 (slow_cold) | at most 3 % | extracted |
| THD at slow_hot_low | 8 samples | 0.63 | | 0.72 | at most 3 % | extracted |
| THD, nominal sample | typical | | 0.992 | | at most 1 % (stretch) | extracted |
| modulation index m | 6 mA bias, m = dI / (IB - 1 mA) | 0.210 (slow_hot_low) | 0.281 | 0.343 (slow_cold) | reported | extracted |
| untrimmed output offset | 8 samples, typical | -3.69 | | 5.11 | reported, mV | extracted |
| bias current at code 0 | 8 samples a corner | 1.946 | 1.95 to 2.03 | 2.086 | 1.7 to 2.3 mA | extracted |
| bias current at code 31 | 8 samples a corner | 7.888 | 7.92 to 8.26 | 8.271 | 6.8 to 9.2 mA | extracted |
| bias step between adjacent codes | 8 samples a corner | 0.188 | 0.189 to 0.207 | 0.209 | 0.12 to 0.27 mA | extracted |
| VCSEL current outside the settled interval at a code step | steps 15-16-15 and 23-24-23, no RF input | 0.33 (typical) | 0.33 | 0.57 (fast_hot) | at most 2 LSB | extracted |
| bias error after one trim | -40 to 85 C, both supply ranges, 8 samples a corner | | 0.52 to 2.22 | 2.40 (slow_cold) | at most 5 % | extracted |
| bias error untrimmed | code 21, same sweep | | 0.52 to 5.60 | 5.78 (slow_cold) | reported, % | extracted |
| core power | VCSEL current excluded, read settled | | 19.52 | | at most 22 mW at typical | extracted |
| phase margin of the DAC bias loop | loop broken at the replica drain, worst of codes 0, 21 and 31 | 77.9 (slow_cold_high) | 81.3 | 85.8 (slow_hot_low) | at least 45 deg | extracted |
| model transconductance error | 100 MHz, code 21, against the transistors | 0.014 | 0.015 | 0.016 (slow_cold) | at most 0.5 dB | model |
| model output IM3 | 195 and 205 MHz, 50 mVpp each | -46.9 (fast_hot) | -43.2 | -38.3 (slow_cold) | at most -40 dBc (stretch) | model |

The model IM3 misses its stretch figure at slow_cold (-38.3 dBc) and
slow_cold_high (-39.4 dBc). The model follows the transistors there, because
the third-order term of the cascade grows with cold slow devices. One
two-tone run of the transistors outside the benches gave -38.9 dBc at
slow_cold (note on the model IM3 with cold slow devices). The miss is listed as open.

The drawn core is also signed off alone (`signoff run signoff/lld_core.toml`
in the same CI run, SIGNOFF PASS). Into the bench VCSEL load at 6 mA, on
Magic's extraction with one device a finger, its transconductance is 22.80
to 34.35 mS (at least 15 mS) and its upper -3 dB frequency 501 to 591 MHz
(at least 450 MHz), over typical, slow_cold and fast_hot.

The bias tree is signed off alone too (`signoff run signoff/lld_bias.toml`,
SIGNOFF PASS). Its copy current for the DAC drifts by 0.20 to 0.961 % from
its value at 27 C and 1.2 V over -40 to 85 C and both supply ranges (at most
1 %). The DAC alone (`signoff run signoff/lld_dac.toml`, SIGNOFF PASS) passed
DRC and LVS, and its linearity bench gave a DNL of 0.011 to 0.034 LSB over
8 samples at each of three corners (at most 0.5 LSB).

The extracted core carries no wire resistance, because extraction gives
capacitance only. The layout estimates the strap resistance of every source
path by hand (doc/core_layout.md, section 2). The stage 2 source path comes
to 0.33 ohm, above its 0.3 ohm target after three attempts, and the drain
path to 0.28 ohm. All source paths together cost an estimated 4.4 to 6.0 %
of Gm, which the extracted figures above do not include.

## 7 Trim procedure

The bias is trimmed once, at 27 C with nominal supplies, and the code is then
held for life. The untrimmed code is 21, which switches on 31 of the 41 units
(6.00 mA by design).

1. Power up in the order of section 5.2, with vdd at 1.2 V, vanode at 3.3 V
   and 100 uA into iref, at 27 C.
2. Measure the DC current into isink (the cathode bias-tee current) at each
   code, or search the codes, since the current rises by about 0.19 mA a
   code.
3. Take the code whose current is nearest 6 mA. On a tie take the lower code.
4. Store the code in the host and apply it at every power-up.

The figures of this paragraph come from the earlier schematic of the DAC,
with a 2.0 mA base leg, and were not run again on the DAC built from one
unit cell. Codes 0 to
31 reached an untrimmed error from -8 to +14 LSB at 6 mA. Over 100
fixed-seed mismatch samples at typical, the procedure chose code 20 in 37
samples and code 21 in 63. Over -40 to 85 C, vdd 1.08 to 1.32 V and vanode 3.0
to 3.6 V, the trimmed error was at most 2.07 % (mean 1.35 %, sigma 0.42 %)
against 4.70 % at code 21 untrimmed (`make trim-record`, doc/runs/trim.md,
schematic bias and DAC with the extracted core).

## 8 Typical performance curves

The curves below are drawn by `make plots` (tools/plots.py), the Gm curves
from a short AC run of their own and the others from the recorded runs of
sections 5.4 and 9.

Transconductance against frequency at code 21, at the three locked corners
(extracted core). The notch near 25 MHz is the resonance of the cathode
bias-tee inductor with the isink bypass, below the IF band.

![Gm against frequency](gm_frequency.png)

THD of the VCSEL current against input amplitude at 100 MHz, typical, on the
model with the transistor points as markers.

![THD against input amplitude](thd_amplitude.png)

Bias current against code at typical, transistors and model. This curve
comes from `make gm-record` at commit 3c74390, with the extracted core and
the earlier schematic of the DAC (a 2.0 mA base leg), so its code 0 reads
about 60 uA above the present DAC's (section 6).

![Bias current against code](bias_code.png)

THD of the VCSEL current at 100 mVpp against code, and the largest input for
3 % THD against code, at 100 MHz at the three locked corners (extracted core,
section 5.4). The shaded area keeps THD within 3 % at every corner.

![Operating area](operating_area.png)

The drawn core measures 119.5 um by 344.2 um (41 131 um2).

![Core layout](lld_core_layout.png)

## 9 Model and recorded runs

The Verilog-A model (model/dalvcsel.va, described in doc/model.md) has the
pins of the IP except iref. It passes the differential input through
y = vd - a3 vd^3 and two real poles to a Norton current gn y with rd2 from
each output to vdd, and sinks (i0 + code x ilsb)(1 - exp(-V(isink)/vk)). The
model bench fits every parameter at each corner from the transistors of that
corner, then compares.

The table below gives the agreement and the main fitted parameters at each
corner, from the model bench of the CI run named in section 6.

| Corner | Gm transistors (mS) | Gm model (mS) | Error (dB) | gn (mS) | a3 (1/V^2) | fp1 (MHz) | fp2 (MHz) | rd2 (ohm) |
|---|---|---|---|---|---|---|---|---|
| typical | 29.71 | 29.66 | 0.012 | 131.0 | 13.9 | 679 | 4168 | 24.75 |
| slow_cold | 37.10 | 37.05 | 0.013 | 167.7 | 24.1 | 614 | 4461 | 23.76 |
| fast_hot | 24.05 | 24.02 | 0.011 | 106.5 | 9.1 | 735 | 3897 | 24.47 |
| slow_hot_low | 21.74 | 21.72 | 0.011 | 95.7 | 9.4 | 763 | 3826 | 24.74 |
| slow_cold_high | 33.83 | 33.79 | 0.011 | 172.8 | 21.4 | 700 | 4920 | 19.13 |

The model holds for the VCSEL current from 50 MHz to 1 GHz and for the DC
bias at any code. It leaves out the isink capacitance (so the 25 MHz
resonance of the cathode network), the dependence of the poles on the code,
and mismatch.

The runs too long for CI are make targets, whose results are committed in
doc/runs/. They are listed below.

| Target | Results | What it runs |
|---|---|---|
| `make thd-record` | doc/runs/thd.md | THD at typical on the model over 25 to 200 mVpp and 100 to 300 MHz, and on the transistors at four of those points |
| `make im3-record` | doc/runs/im3.md | two-tone IM3 at 195 and 205 MHz on the model and once on the transistors, at typical |
| `make gm-record` | doc/runs/gm_code.md | Gm at 100 MHz and the bias current at every code, model and transistors, at typical |
| `make trim-record` | doc/runs/trim.md | the trim procedure on 100 fixed-seed mismatch samples at typical |
| `make area-record` | doc/runs/operating_area.md | THD at 100 mVpp against code, and the largest input for 3 % THD at codes 0, 5, 10, 21 and 31, at typical, slow_cold and fast_hot |
| `make crossings` | doc/runs/crossings.md | the ac, thd, trim, power, loop and enable benches at ten crossings of process, supply, temperature and passives, and the ac bench on Magic's per-finger netlist of the core at slow_cold |
| `make sequencing` | doc/runs/sequencing.md | power-up in both supply orders with anode ramps of 10 to 80 us at typical, slow_cold and fast_hot |

The records now simulate all three extracted blocks, as the sign-off does.
Each results file names the commit that made it and the netlists it
simulated, and the records made before the bias tree and the DAC were drawn
say that they ran those blocks as schematics.
