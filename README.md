# dalvcsel linear VCSEL driver

dalvcsel is a linear VCSEL driver IP for the uplink of an IF-over-fiber remote
antenna unit, in IHP SG13G2. A differential IF voltage of 100 to 300 MHz is
turned into VCSEL modulation current by two resistively degenerated NMOS
differential pairs on sg13_lv at 1.2 V. Stage 1 (rppd loads) sets the gain,
and stage 2 (rsil loads with an rppd segment in series) sets a differential
output resistance near 50 ohm. The VCSEL is AC-coupled to outp and outn. Its
bias comes from a 5-bit binary-weighted current sink with sg13_hv cascodes
(pin isink), trimmed by a static code to 6 mA, and a cascoded NMOS mirror tree
sets every current of the IP from a 100 uA reference.

## 1 Block diagram

The signal path runs left to right, and the bias path below it.

```
            +-----------+  o1p/o1n  +-----------+  outp --||-- anode --L-- vanode
 inp/inn -->|  stage 1  |---------->|  stage 2  |  outn --||-- cathode         |
            | rppd load |           | rsil load |                 |  VCSEL  ---+
            +-----+-----+           +-----+-----+                 L
                  | tail1 3 mA            | tail2 12 mA           |
                  +------------+----------+                     isink
                               | vbn                              |
 iref 100 uA -->  lld_bias (mirror tree) --- vbd --->  lld_dac (2.0 mA + code x 193.5 uA)
                                                          ^
                                                    code4..code0
```

The blocks are listed in the table below.

| Block | Source | Contents |
|---|---|---|
| lld_core | xschem/lld_core.sch, layout/lld_core.tcl | both pairs, RD1, RS1, RD2, RS2, both tails, drawn common-centroid |
| lld_bias | xschem/lld_bias.sch | cascoded reference for iref giving vbn, a 100 uA copy sunk from the DAC (vbd), decoupling |
| lld_dac | xschem/lld_dac.sch | PMOS turnaround, replica leg with its level shift, base leg, five binary bits with lv cascodes and hv cascodes, source switches, soft start, isink bypass |
| dalvcsel | spice/dalvcsel.spice | the three leaves and the estimated loads of the wires between them |

The core is drawn by one Magic script with the kit's device generators. Both
pairs sit in ABBA over BAAB rows with end dummies, the tails on the axis, and
the resistors in interleaved halves, as described in doc/core_layout.md. The
cell measures 119.5 um by 344.2 um.

![lld_core](doc/lld_core_layout.png)

## 2 Results

The datasheet (doc/datasheet.md) describes the IP for its users: pins,
operating conditions, the power-up order, electrical characteristics, the
trim procedure and the typical curves. The tables below give every row of the
sign-off with its source and run.

### 2.1 Whole IP

The figures below come from the `signoff run signoff/dalvcsel.toml` that
`bash .ci/run` made in a fresh clone of commit edc7773, which ended SIGNOFF
PASS. The core is simulated from its extracted layout (capacitance only,
parallel fingers merged, see 2.3), and lld_bias and lld_dac from their
schematics, which is why signoff labels every row "schematic". Typical is tt,
1.2 V, 27 C. The worst value is taken over typical, slow_cold (ss, 1.08 V,
-40 C, res and cap wcs), fast_hot (ff, 1.32 V, 85 C, res and cap bcs) and the
project's corners slow_hot_low (ss, 1.08 V, 85 C, res and cap bcs) and
slow_cold_high (ss, 1.32 V, -40 C, res and cap bcs), each row at its own
corners. Rows with samples ran 8 fixed-seed mismatch samples a corner.

| Row | Figure | Limit | Typical | Worst (where) | Source |
|---|---|---|---|---|---|
| gm | ac.gm_ms, lowest of codes 0, 21, 31 | >= 15 mS | 25.61 | 18.74 (slow_hot_low) | extracted core |
| f3db | ac.f3db_mhz | >= 450 MHz | 662 | 605 (slow_cold) | extracted core |
| rout | ac.rout_ohm at -40, 27, 85 C | 35 to 70 ohm | 42.74 to 55.37 | 38.02 (fast_hot, -40 C), 61.93 (slow_cold, 85 C) | extracted core |
| thd | thd.thd_pct, 8 samples | <= 3 % | 0.93 to 1.06 | 1.80 (slow_cold) | extracted core |
| thd_typical (stretch) | thd.thd_pct, nominal | <= 1 % | 0.995 | | extracted core |
| bias_trimmed | trim.error_pct, 8 samples | <= 5 % | 0.86 to 2.02 | 2.09 (fast_hot) | schematic |
| bias_untrimmed (reported) | trim.untrimmed_error_pct | none | 0.86 to 2.58 | 2.86 | schematic |
| power | power.core_mw | <= 22 mW | 19.52 | | extracted core |
| function_typical, function | function.gm_ms | >= 15 mS | 28.89 | 21.35 (slow_hot_low) | extracted core |
| dac_loop | loop.phase_margin_deg | >= 45 deg | 97.4 | 94.3 (slow_cold) | schematic |
| model_gm | model.gm_error_db | <= 0.5 dB | 0.012 | 0.013 (slow_cold) | model against extracted core |
| model_im3 (stretch) | model.im3_dbc | <= -40 dBc | -43.2 | -38.3 (slow_cold), -39.4 (slow_cold_high), missed | model |
| modulation_index (reported) | thd.mod_index | none | 0.284 | 0.211 to 0.348 | extracted core |
| offset (reported) | offset.offset_mv, 8 samples | none | -3.69 to 5.03 | | extracted core |

The project adds rows of its own, with the same corners and samples.

| Row | Figure | Bound | Typical | Worst (where) | Source |
|---|---|---|---|---|---|
| dac_code0 | trim.i_code0_ma | 1.7 to 2.3 mA | 1.97 to 2.02 | 1.96 (slow_cold), 2.04 (fast_hot) | schematic |
| dac_code31 | trim.i_code31_ma | 6.8 to 9.2 mA | 7.90 to 8.09 | 7.83 (slow_cold), 8.15 (fast_hot) | schematic |
| dac_step_min | trim.step_min_ma | >= 0.12 mA | 0.188 to 0.194 | 0.186 (slow_cold) | schematic |
| dac_step_max | trim.step_max_ma | <= 0.27 mA | 0.192 to 0.199 | 0.200 (fast_hot) | schematic |
| thd_slow_hot_low | thd.thd_pct, 8 samples | <= 3 % | | 0.72 (slow_hot_low) | extracted core |
| power_settled | power.probe_avg_ua | <= 10 uA | 0.06 | | extracted core |
| replica_vds (reported) | trim.replica_vds_mv | none | 406 | 345 (fast_hot) | schematic |

The DAC and bias rows depend on lld_bias and lld_dac alone at DC, which are
schematics. The model takes its parameters at each corner from the
transistors of that corner (doc/model.md), and its IM3 follows theirs, which
is why the stretch figure is missed with cold slow devices (note on the model
IM3 with cold slow devices). The miss stays on the pending list.

### 2.2 Drawn core

`signoff run signoff/lld_core.toml` judges the core alone on Magic's own
extraction, one device a finger. The figures below come from the run of `bash .ci/run` named
above, which ended SIGNOFF PASS.

| Item | Result | Source |
|---|---|---|
| DRC (the kit's KLayout deck) | no error | layout |
| LVS (Magic and netgen) | match | layout |
| area | 41 131 um2 (119.5 um by 344.2 um) | layout |
| extracted wiring capacitance | 3 922 fF | layout |
| core_gm, core.gm_ms >= 15 mS | 27.92 typical, 22.80 worst (fast_hot) | extracted core, one device a finger |
| core_f3db, core.f3db_mhz >= 450 MHz (project row) | 549 typical, 501 worst (slow_cold) | extracted core, one device a finger |

Extraction gives capacitance only, so the straps of the core carry no
resistance in any simulation. The layout script estimates each strap beside
it (squares at the kit's worst sheet values and 20 ohm a via cut, the row of
Via1 cuts in each resistor bar included). Against a target of 0.3 ohm, the
stage 2 drain path comes to 0.28 ohm fed along (0.51 ohm lumped), and the
source path to 0.33 ohm (0.45 ohm), which three attempts have not brought
under it (doc/core_layout.md, section 2). All source paths together cost an
estimated 4.4 to 6.0 % of Gm, which the extracted figures above do not
include. With 6.0 % taken off, the lowest Gm (slow_hot_low, code 0) is
17.61 mS, 1.4 dB above the limit.

### 2.3 Extracted netlists

Magic writes one device a finger, 976 devices for the 8 of the schematic,
which made the benches of the whole IP an order of magnitude slower. `make
pex` writes Magic's extraction again with the parallel fingers of each device
merged and every capacitor kept, and the whole IP simulates that netlist. The
kit's model gives a finger written as its own device the fringe capacitance
of a whole device, so Magic's own netlist carries more gate capacitance on o1
than the merged one. The bandwidth is therefore also held on Magic's netlist,
by the row core_f3db of the drawn core. The figures of both netlists are
compared in the note on extracted fingers.

### 2.4 Planted faults

Each planted fault is a patch in tests/faults/ that the faults check of
signoff applies to a copy of the project, and each was caught in the CI run
named above.

| Fault | Slip | Configuration | Caught by |
|---|---|---|---|
| reversed_code_pins | the code pins wired in reverse order at the top level | dalvcsel | dac_step_min, -5.71 mA at fast_hot |
| stage2_load_length_slip | RD2 entered 2.6 um long instead of 26 um, in the schematic and the layout alike, which moved the model's rd2 from 24.8 to 10.0 ohm (model bench at typical on a patched copy, outside CI) | dalvcsel, core rebuilt and extracted | gm, 9.59 mS at slow_hot_low |
| bit4_buffer_inversion_lost | the drive inverter of bit 4 gated by the code pin instead of the input inverter, in the code buffers of the DAC | dalvcsel, netlists rebuilt | dac_code0, 5.19 mA at fast_hot |
| stage1_drain_net_slip | o1p named twice in the stage 1 nets of the layout script | lld_core, layout rebuilt | LVS |

### 2.5 Recorded runs

`make crossings` ran the ac, thd, trim, power and loop benches once at ten
crossings of process, supply, temperature and passives (doc/runs/crossings.md).
Every row held at every crossing. The lowest Gm was 18.74 mS (ss, 1.08 V, 85 C,
res and cap bcs), which is the corner slow_hot_low. Rout came within 1 dB of
35 ohm with ss devices, low resistors and -40 C at both supply ends (38.26 and
38.36 ohm). The case at 1.08 V is slow_hot_low at -40 C, where the rout row
is already judged, and the case at 1.32 V became the corner slow_cold_high.
Core power reached 22.5 mW at 1.32 V with ff devices and -40 C. The
specification bounds core power at the typical corner only (19.5 mW).

`make sequencing` powered the IP up in both supply orders at typical,
slow_cold and fast_hot (doc/runs/sequencing.md). With the anode rail first, the VCSEL
current never rose above its settled bias. With vdd first and a 10 us anode
ramp it peaked at 8.98 to 9.72 mA for a 6.05 to 6.14 mA bias, because the
cathode coupling capacitor passes C dV/dt through the laser. The anode rail
must therefore come up first, or rise no faster than 0.060 V/us (55 us for
3.3 V). No stage 2 or hv device came near its rating (2.64 V drain to source
and 2.19 V gate to drain at most on the hv cascodes).

The long records run at typical and set the model beside the transistors,
whose figures come from the extracted core with the bias tree and DAC as
schematics. The model takes its parameters from the model bench at the same
corner. The table below gives their headline figures.

| Record | Figure | Model | Transistors |
|---|---|---|---|
| `make thd-record` (doc/runs/thd.md) | THD at 100 mVpp, 100 MHz | 0.977 % | 0.996 % |
| | THD at 200 mVpp, 100 MHz | 3.79 % | 3.86 % |
| | THD at 100 mVpp, 300 MHz | 0.751 % | 0.781 % |
| `make im3-record` (doc/runs/im3.md) | IM3, 195 and 205 MHz, 50 mVpp each | -43.2 dBc | -43.8 dBc |
| `make gm-record` (doc/runs/gm_code.md) | Gm over codes 0 to 31 | within 0.013 dB of the transistors | 25.61 to 30.28 mS |
| | bias current over codes 0 to 31 | 2.005 to 8.02 mA | 2.005 to 8.02 mA |
| `make trim-record` (doc/runs/trim.md) | trimmed bias error, 100 samples | | 2.07 % worst, 1.35 % mean, sigma 0.42 % |
| | untrimmed bias error, code 21 | | 4.70 % worst, 1.98 % mean |

The model's THD stays within 4 % of the transistors' at every point that both
ran. THD falls with frequency at 100 mVpp, because Gm falls. Every trim
sample chose code 20 or 21, and none failed. `make plots` draws Gm against
frequency at typical, slow_cold and fast_hot from a short AC run, and THD
against amplitude and bias current against code from the tables above
(doc/gm_frequency.png, doc/thd_amplitude.png, doc/bias_code.png).

Every figure not met is listed with its reason in signoff/pending, which CI
prints. Two items stand there: the model's stretch IM3 at the cold ss
corners, and the strap resistance target of the core, which three recorded
attempts have not met.

## 3 Use

Two commands do all the set-up and work on a machine with the chip tools:

| Command | What it does |
|---|---|
| `make` | installs the Python packages of requirements.txt, netlists the xschem leaves, draws and extracts the core, compiles the model, then runs every bench of the whole IP at the typical corner and prints the figures |
| `make test` | runs the pytest tests of the scripts, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Further targets build parts or make the recorded runs:

| Command | What it does |
|---|---|
| `make layout` | draws the core with layout/lld_core.tcl and writes build/layout/lld_core.gds |
| `make pex` | extracts the core and writes build/pex/lld_core.spice with its parallel fingers merged |
| `make layout-png` | draws doc/lld_core_layout.png from the GDS |
| `make model` | compiles the Verilog-A model model/dalvcsel.va with openvaf into build/model/dalvcsel.osdi |
| `make crossings` | runs the ac, thd, trim, power and loop benches once at each crossing of benches/crossings.toml and writes doc/runs/crossings.md |
| `make sequencing` | powers the IP up in both supply orders over a bounded set of anode ramps at typical, slow_cold and fast_hot and writes doc/runs/sequencing.md |
| `make thd-record` | runs THD at typical on the model over 25 to 200 mVpp and 100 to 300 MHz and on the transistors at four of those points, and writes doc/runs/thd.md |
| `make im3-record` | runs the two-tone IM3 near 200 MHz at typical on the model and on the transistors, and writes doc/runs/im3.md |
| `make gm-record` | runs Gm and bias current at every code at typical on the model and on the transistors, and writes doc/runs/gm_code.md |
| `make trim-record` | runs the trim bench at typical with 100 mismatch samples and writes doc/runs/trim.md |
| `make records` | runs the four records above |
| `make plots` | draws the curves of doc/gm_frequency.png, doc/thd_amplitude.png and doc/bias_code.png, and the layout picture |

The recorded runs are not part of CI. Each takes a few minutes on two cores,
the trim record about 14 minutes, and writes its table even when a row misses
or a run fails, and then exits non-zero. `make -k records` goes on to the next
record after one that fails.

CI runs `bash .ci/run`, which installs the apt packages it needs, checks for
the tools of the machine image (openvaf among them) and calls `make test`.
`make test` took 655 s in a fresh clone on 8 cores, with an empty HOME (the
run named in 2.1).

The project needs `signoff`, the sign-off command of the machine image, along
with ngspice, xschem, Magic, openvaf and the IHP SG13G2 kit under $PDK_ROOT. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in signoff/pending.

The IP has no clocked logic, because the trim code is a static pin bus decoded
by inverters inside the DAC, so there is no synthesis or place-and-route flow.

## 4 Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, project xschemrc |
| spice/ | hand-written top level |
| layout/ | Magic script of the core and the GDS fix-up for rppd |
| model/ | Verilog-A model of the whole IP, described in doc/model.md |
| benches/ | ngspice decks, the bench models of the VCSEL, bias tees and sources, the harness, the configurations of the recorded runs |
| tools/ | measurement scripts: FFT THD, -3 dB point and Rout, trim search, loop gain, model fit, finger merging, recorded-run tables, layout picture |
| tests/ | pytest tests; tests/cases/ holds inputs that the project generates, tests/faults/ the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its curves, design review table, core layout description, model description, design notes, and the recorded runs in doc/runs/ |
