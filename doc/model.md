# dalvcsel behavioural model

The Verilog-A model model/dalvcsel.va (module dalvcsel_model) describes the
whole IP for the records that are too long to run on transistors. It covers
the transconductance with two real poles, the third-order term of the input
and the coded bias sink. `make model` compiles it with openvaf into
build/model/dalvcsel.osdi, and signoff/dalvcsel.toml loads that file into
every ngspice run through its [spice] osdi key. Loading it changed no other
bench. The ac bench at typical wrote the same 24 data files, byte for byte,
with and without it.

## 1 Equations

The differential input passes a cubic term and two real poles:

    vd = V(inp, inn)
    y  = vd - a3 vd^3
    yp = y / ((1 + jf/fp1) (1 + jf/fp2))

Each pole is an internal node driven by a unit conductance from the node
before it and loaded by 1/(2 pi fp) farads, so it is a plain RC. Each output
has its own rd2 to vdd and sinks iq, and a Norton current gn yp / 2 flows
from outn to outp inside the model. The outputs therefore sit at
vdd - iq rd2 at rest, and the open-circuit differential output is
V(outp, outn) = gn rd2 yp.

The bias sink draws

    I(isink, vss) = (i0 + code ilsb) (1 - exp(-V(isink, vss) / vk))

where code is the binary value of code4 to code0. Each bit reads
(1 + tanh((V(pin, vss) - V(vdd, vss) / 2) / 5 mV)) / 2, which is exactly 0
or 1 with the pin at either rail. The model uses continuous-time constructs
only, and its inputs and code pins draw no current.

## 2 Ports and instance

The ports are listed below in the order of the module.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | IF input, no current |
| outp, outn | output | modulation output, rd2 to vdd and iq to vss each |
| isink | output | bias sink |
| vdd, vss | supply | supply and ground |
| code4 to code0 | input | bias code, high above V(vdd, vss) / 2, no current |

ngspice 45 takes the compiled model as an N instance with a .model card:

    .model lld dalvcsel_model gn=.. a3=.. fp1=.. fp2=.. rd2=.. iq=.. i0=.. ilsb=.. vk=..
    Ndut inp inn outp outn isink vdd 0 code4 code3 code2 code1 code0 lld

The model has no iref pin. The model bench wraps it in a subcircuit named
dalvcsel with a 6 kohm load on iref, so benches/harness.spice runs it
unchanged.

## 3 Parameters

The parameters and their values at the typical corner are listed below. The
values come from `signoff sim signoff/dalvcsel.toml model --corner typical
--samples 0` at commit db593a3. The transistor side is the extracted core
(build/pex/lld_core.spice, capacitance only, parallel fingers merged) with
lld_bias and lld_dac from their schematics, nominal sample.

| Parameter | Unit | Meaning | Typical |
|---|---|---|---|
| gn | S | Norton transconductance of y | 0.1310 |
| a3 | 1/V^2 | third-order coefficient of y | 13.87 |
| fp1 | Hz | lower pole | 683.9e6 |
| fp2 | Hz | upper pole | 4.324e9 |
| rd2 | ohm | load of each output to vdd | 24.76 |
| iq | A | quiescent current of each output | 6.872e-3 |
| i0 | A | sink current at code 0 | 2.005e-3 |
| ilsb | A | sink current of one code step | 194.0e-6 |
| vk | V | knee of the sink | 0.0897 |

## 4 Fitting

The model bench (tools/model.py, bench model) fits every parameter at the
corner that it runs, from the netlists that signoff passes to it, and then
compares the model with the transistors. The benches and the parameters that
they give are listed below. Every bench runs at code 21 unless the table says
otherwise, and the whole IP runs in benches/harness.spice with the bench
VCSEL load.

| Bench | Circuit | Parameter |
|---|---|---|
| operating points at codes 0 and 31 | whole IP | i0 from the VCSEL current at code 0, ilsb as the difference over 31 |
| output resistance at 100 MHz (test current less the coupling probe, as in the ac bench) | whole IP | rd2 as half of Re(Zout) |
| operating point | whole IP | iq as (vdd - mean output voltage) / rd2 |
| DC sweep of vd from -100 to +100 mV, common mode held at vcm | whole IP | a3 = -c3/c1 of a fifth-order fit of V(outp, outn) |
| DC sweep of V(isink) from 0 to 1.6 V | lld_bias and lld_dac alone | vk from a fit of full_scale (1 - exp(-V/vk)) |
| AC, VCSEL junction current over V(inp, inn) | whole IP and the trial model | gn, fp1 and fp2 |

At DC the coupling capacitors are open, so the sweep of vd sees the IP and
its own loads only. The even and fifth-order terms of its fit keep the offset
and the compression at the ends of the sweep out of a3.

The poles come from the ratio of the transistor transconductance to that of a
trial model with gn = 50 mS, both poles at 1 THz and the DC parameters above,
run in the same harness. K / ((1 + jf/fp1) (1 + jf/fp2)) is fitted to that
ratio from 50 MHz to 1 GHz by scipy's least_squares on the complex log of
the ratio, so magnitude and phase weigh alike, and gn is 50 mS times K. The
bench refuses a fit that misses by more than 0.5 dB or 5 deg anywhere in the
band. The band starts above the resonance of the cathode bias tee with the
isink bypass of the DAC, which the model leaves out (see the note on the
model fit band).

The fitted model then runs in the harness again. gm_error_db is
|20 log10(|Gm_model| / |Gm_transistor|)| at 100 MHz and code 21. im3_dbc
comes from a transient from the operating point with two tones of 50 mVpp
each (differential) at 195 and 205 MHz, 100 mVpp in all. After 300 ns for
the cathode network, an FFT over 400 ns of the VCSEL junction current gives
the larger product at 185 or 215 MHz over the smaller tone.

## 5 Agreement

The figures of the model bench at each corner are listed below, all from
`signoff sim signoff/dalvcsel.toml model --corner X --samples 0` at commit
db593a3, on the netlists named in section 3. The limit of gm_error_db is
0.5 dB (the specification, section 6), and im3_dbc is a stretch figure of at
most -40 dBc (section 7).

| Corner | Gm transistors (mS) | Gm model (mS) | gm_error_db | im3_dbc | Worst fit error |
|---|---|---|---|---|---|
| typical | 29.71 | 29.67 | 0.012 | -43.2 | 0.052 dB, 1.5 deg |
| slow_cold | 37.11 | 37.05 | 0.013 | -38.3 | 0.048 dB, 1.4 deg |
| fast_hot | 24.06 | 24.03 | 0.011 | -46.9 | 0.061 dB, 1.5 deg |
| slow_hot_low | 21.75 | 21.72 | 0.011 | -46.7 | 0.060 dB, 1.5 deg |
| slow_cold_high | 33.84 | 33.80 | 0.011 | -39.4 | 0.031 dB, 1.3 deg |

The fitted parameters of the same runs are listed below.

| Corner | gn (mS) | a3 (1/V^2) | fp1 (MHz) | fp2 (MHz) | rd2 (ohm) | iq (mA) | i0 (mA) | ilsb (uA) | vk (V) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 130.96 | 13.87 | 683.9 | 4324 | 24.76 | 6.872 | 2.005 | 194.04 | 0.0897 |
| slow_cold | 167.70 | 24.08 | 618.7 | 4628 | 23.77 | 6.247 | 1.996 | 193.01 | 0.0771 |
| fast_hot | 106.49 | 9.13 | 739.3 | 4040 | 24.47 | 7.361 | 2.025 | 195.72 | 0.1051 |
| slow_hot_low | 95.74 | 9.38 | 767.1 | 3968 | 24.74 | 6.532 | 1.999 | 193.01 | 0.1082 |
| slow_cold_high | 172.79 | 21.40 | 704.5 | 5100 | 19.13 | 7.053 | 2.005 | 194.06 | 0.0747 |

The model IM3 misses the stretch figure at slow_cold and slow_cold_high,
where a3 of the transistors rises to 24 and 21 per V^2. The transistors
themselves give the same. A single two-tone run of the whole IP on
transistors, with the source and window of the model bench, gave -43.8 dBc at
typical and -38.9 dBc at slow_cold, 0.6 dB below the model at both. That run
is not part of any bench.

`signoff sim` took 10 to 12 s a corner on one core. The five ngspice runs of
the bench took about 4 s of that, 2.3 s of it for the operating points and
AC sweeps of the transistors.

## 6 Limits of the model

The model holds for the VCSEL current from 50 MHz to 1 GHz at code 21 and
for the DC bias at any code. It leaves out the following:

- the capacitance of isink, so the resonance of the cathode bias tee near
  25 MHz is missing and the model is not meant for the VCSEL current below
  50 MHz,
- the response above about 1 GHz, which falls faster than two real poles,
- the input and output capacitances, which the poles take up as seen by the
  bench load,
- any dependence of the transconductance and the poles on the code, since
  they are fitted at code 21,
- the supply and temperature, since every parameter is fitted at one corner,
- mismatch and offset, and the power-up of the bias tree.
