# dalvcsel linear VCSEL driver

dalvcsel is a linear VCSEL driver IP for the uplink of an IF-over-fiber remote
antenna unit, in IHP SG13G2. A differential IF voltage of 100 to 300 MHz is
turned into VCSEL modulation current by two resistively degenerated NMOS
differential pairs on sg13_lv at 1.2 V. Stage 1 (rppd loads) sets the gain,
and stage 2 (rsil loads with an rppd segment in series) sets a differential
output resistance near 50 ohm. The VCSEL is AC-coupled to outp and outn. Its
bias comes from a 5-bit current sink (pin isink) built from 41 units of one
cell, an lv mirror of 193.5 uA under its lv cascode, on one shared sg13_hv
cascode. The units form ten switched groups (a base of 10, seven segments of
4 decoded from the three upper code bits, and bits 0 and 1), each switched at
its cascode gates through a soft start, and a static code trims the sink to
6 mA, and a cascoded NMOS mirror tree sets every current of the IP
from a 100 uA reference. Pin en powers the whole IP down to microamps and
brings it back without overshoot.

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
 iref 100 uA -->  lld_bias (mirror tree) --- vbd --->  lld_dac ((10 + code) x 193.5 uA)
                        ^                                 ^     ^
                        en                                en    code4..code0
```

The blocks are listed in the table below. Every block is drawn by one Magic
script with the kit's device generators.

| Block | Source | Contents | Layout |
|---|---|---|---|
| lld_core | xschem/lld_core.sch, layout/lld_core.tcl | both pairs, RD1, RS1, RD2, RS2, both tails | 119.5 x 344.2 um, doc/core_layout.md |
| lld_bias | xschem/lld_bias.sch, layout/lld_bias.tcl | cascoded reference for iref giving vbn through an enable RC, a 100 uA copy sunk from the DAC (vbd), the power-down switch, decoupling | 106.2 x 51.35 um, doc/bias_layout.md |
| lld_dac | xschem/lld_dac.sch, xschem/lld_dac_unit.sch, layout/lld_dac.tcl | PMOS turnaround, replica unit with its level shift, switching-level leg, 41 units in ten groups (base, seven segments, bits 0 and 1), one shared hv cascode with its power-down tie, code gates and thermometer decoder, drive gates with soft starts, isink bypass | 225.8 x 445.5 um, doc/dac_layout.md |
| dalvcsel | spice/dalvcsel.spice | the three leaves and the estimated loads of the wires between them | not assembled |

The core places both pairs in ABBA over BAAB rows with end dummies, the tails
on the axis and the resistors in interleaved halves. The DAC places its 41
units and the replica in one 7 by 11 array with the replica at the centre,
the base, every segment and bit 1 symmetric about both axes, bit 0 beside
the replica on the axis, and a ring of dummy units.
The bias tree interdigitates its reference and copy devices with dummies.
The three pictures below are drawn by `make layout-png` (core and DAC left to
right, then the bias tree).

![lld_core](doc/lld_core_layout.png) ![lld_dac](doc/lld_dac_layout.png)

![lld_bias](doc/lld_bias_layout.png)

## 2 Results

The datasheet (doc/datasheet.md) describes the IP for its users: pins,
operating conditions and the operating area, power-up and power-down,
electrical characteristics, the trim procedure and the typical curves. The
tables below give every row of the sign-off with its source and run.

### 2.1 Whole IP

The figures below come from the `signoff run signoff/dalvcsel.toml` that
`bash .ci/run` made in a fresh clone of commit a18705b with an empty HOME
(section 3 gives its verdicts and wall times). Every bench of the whole IP
simulates all three blocks from their
extracted layouts (capacitance only, parallel fingers merged, see 2.4), so
signoff labels every row "configured netlists". Typical is tt, 1.2 V, 27 C.
The worst value is taken over typical, slow_cold (ss, 1.08 V, -40 C, res and
cap wcs), fast_hot (ff, 1.32 V, 85 C, res and cap bcs) and the project's
corners slow_hot_low (ss, 1.08 V, 85 C, res and cap bcs) and slow_cold_high
(ss, 1.32 V, -40 C, res and cap bcs), each row at its own corners. Rows with
samples ran 8 fixed-seed mismatch samples a corner.

| Row | Figure | Limit | Typical | Worst (where) | Source |
|---|---|---|---|---|---|
| gm | ac.gm_ms, lowest of codes 0, 21, 31 | >= 15 mS | 25.52 | 18.71 (slow_hot_low) | extracted |
| f3db | ac.f3db_mhz | >= 450 MHz | 661.9 | 605.1 (slow_cold) | extracted |
| rout | ac.rout_ohm at -40, 27, 85 C | 35 to 70 ohm | 42.74 to 55.37 | 38.01 (fast_hot, -40 C), 61.93 (slow_cold, 85 C) | extracted |
| thd | thd.thd_pct, 8 samples | <= 3 % | 0.93 to 1.06 | 1.76 (slow_cold) | extracted |
| thd_typical (stretch) | thd.thd_pct, nominal | <= 1 % | 0.992 | | extracted |
| bias_trimmed | trim.error_pct, 8 samples | <= 5 % | 0.52 to 2.22 | 2.40 (slow_cold) | extracted |
| bias_untrimmed (reported) | trim.untrimmed_error_pct | none | 0.52 to 5.60 | 5.78 (slow_cold) | extracted |
| power | power.core_mw | <= 22 mW | 19.52 | | extracted |
| function_typical, function | function.gm_ms | >= 15 mS | 28.88 | 21.35 (slow_hot_low) | extracted |
| dac_loop | loop.phase_margin_deg, worst of codes 0, 21, 31 | >= 45 deg | 81.3 | 77.9 (slow_cold_high) | extracted |
| model_gm | model.gm_error_db | <= 0.5 dB | 0.015 | 0.016 (slow_cold) | model against extracted |
| model_im3 (stretch) | model.im3_dbc | <= -40 dBc | -43.2 | -38.3 (slow_cold), missed | model |
| modulation_index (reported) | thd.mod_index | none | 0.281 | 0.210 to 0.343 | extracted |
| offset (reported) | offset.offset_mv, 8 samples | none | -3.69 to 5.11 | | extracted |

The project adds rows of its own, with the same corners and samples. The
codes rows repeat the trim rows' bounds on a sweep of every code with no
samples, which the planted faults of the code path aim at. The codes bench
keeps no shunt: in this run it met singular matrices at nodes of the drawn
DAC's soft-start chains at every corner, and at slow_cold one operating
point converged only by ngspice's transient fallback, which signoff notes
(signoff/pending, dac_bench_shunt).

| Row | Figure | Bound | Typical | Worst (where) | Source |
|---|---|---|---|---|---|
| dac_code0 | trim.i_code0_ma | 1.7 to 2.3 mA | 1.95 to 2.03 | 2.09 (fast_hot) | extracted |
| dac_code31 | trim.i_code31_ma | 6.8 to 9.2 mA | 7.92 to 8.26 | 7.89 (slow_cold), 8.27 (fast_hot) | extracted |
| dac_step_min | trim.step_min_ma | >= 0.12 mA | 0.189 to 0.199 | 0.188 (slow_cold) | extracted |
| dac_step_max | trim.step_max_ma | <= 0.27 mA | 0.197 to 0.207 | 0.209 (slow_cold) | extracted |
| codes_code0, codes_code31 | codes.i_code0_ma, codes.i_code31_ma | as dac_code0, dac_code31 | 1.99, 8.08 | 2.05, 8.12 (fast_hot) | extracted |
| codes_step_min, codes_step_max | codes.step_min_ma, codes.step_max_ma | as dac_step_min, dac_step_max | 0.196, 0.198 | 0.192 (slow_cold), 0.204 (slow_cold) | extracted |
| dac_glitch_lsb | glitch.glitch_lsb, code steps 15-16-15 and 23-24-23 | <= 2 LSB | 0.33 | 0.57 (fast_hot) | extracted |
| thd_slow_hot_low | thd.thd_pct, 8 samples | <= 3 % | | 0.72 (slow_hot_low) | extracted |
| power_settled | power.probe_avg_ua | <= 10 uA | 0.16 | | extracted |
| replica_vds (reported) | trim.replica_vds_mv | none | 397 | 339 (fast_hot) | extracted |
| pd_current | enable.pd_current_ua | <= 10 uA at typical | 2.19 | | extracted |
| pd_current_corners (stretch) | enable.pd_current_ua | <= 10 uA | 2.19 | 71.2 (fast_hot), missed | extracted |
| pd_off_time | enable.pd_off_time_us | <= 10 us | 7.63 | 7.96 (slow_hot_low) | extracted |
| pd_on_peak | enable.pd_on_peak_pct | <= 110 % | 101.0 | 101.0 (typical) | extracted |
| pd_on_settle | enable.pd_on_settle_pct, 100 to 110 us after en rises | <= 2 % | 0.00007 | 0.00013 (fast_hot) | extracted |

The model takes its parameters at each corner from the transistors of that
corner (doc/model.md), and its IM3 follows theirs, which is why the stretch
figure is missed with cold slow devices (note on the model IM3 with cold slow
devices). The power-down current misses 10 uA at fast_hot, where the bound
does not apply. Both misses stay on the pending list.

### 2.2 Drawn blocks

Each drawn block is also signed off alone by a configuration of kind analog,
which runs DRC (the kit's KLayout deck), LVS (Magic and netgen), extraction
and one row of that block. The core's configuration includes the locked
limits; the rows of the DAC and the bias tree are the project's, with the
three locked corners written in their files. The figures below come from the
CI run named in 2.1.

The table below gives the items of the three configurations of kind analog.

| Configuration | DRC | LVS | Area | Wiring capacitance | Row | Result |
|---|---|---|---|---|---|---|
| lld_core.toml | no error | match | 41 131 um2 | 3 922 fF | core_gm >= 15 mS; core_f3db >= 450 MHz (project row) | 22.80 mS (fast_hot) to 34.35; 500.8 MHz (slow_cold) to 591.2, SIGNOFF PASS |
| lld_bias.toml | no error | match | 5 453 um2 | 552 fF | bias_copy_drift <= 1 %, 8 samples | 0.20 to 0.961 % (fast_hot), SIGNOFF PASS; absolute copy error -2.57 to 2.51 % (reported) |
| lld_dac.toml | no error | match | 100 603 um2 | 9 501 fF | dac_dnl <= 0.5 LSB, 8 samples | 0.011 to 0.034 LSB (slow_cold), every code of all 24 runs solved with no warning and no transient fallback, SIGNOFF PASS |

The kit's KLayout deck runs LU.b (no part of N+ Activ outside NWell more
than 20 um from a substrate tie) only on whole shapes: a shape that a tie
grown by 20 um reaches anywhere passes, however far its middle lies. So
`make test` also runs tools/latchup.py on every drawn block, which grows the
ties in steps of 0.5 um until they cover all of N+ Activ and fails on any
part left at 20 um. The farthest part lies 18.0 um from a tie in lld_dac (the
far edges of the end parts of its hv cascode), 7.5 um in lld_core and 12.0 um
in lld_bias.

The DAC misses its area target of 50 000 um2 after three recorded attempts
(doc/dac_layout.md), and its dac bench and the transistor decks of the model
bench keep a 1 pS shunt on every node for
the segmented soft-start rppd of the drawing. Both stand in signoff/pending.

Extraction gives capacitance only, so the straps of the blocks carry no
resistance in any simulation. The core's layout script estimates each strap
beside it (squares at the kit's worst sheet values and 20 ohm a via cut).
Against a target of 0.3 ohm, the stage 2 drain path comes to 0.28 ohm fed
along (0.51 ohm lumped), and the source path to 0.33 ohm (0.45 ohm), which
three attempts have not brought under it (doc/core_layout.md, section 2).
All source paths together cost an estimated 4.4 to 6.0 % of Gm, which the
extracted figures do not include. With 6.0 % taken off, the lowest Gm of 2.1
is 17.54 mS. The DAC's script estimates the worst drop between a unit's
source and the replica's on its vss mesh at 0.09 mV at code 31, against a
target of 0.2 mV (doc/dac_layout.md).

### 2.3 Power-down

With en low the tails are switched off through an RC of about 2 us on vbn,
every group of the DAC follows its soft start to zero, a PMOS tie holds the
shared hv source at vdd, and the 100 uA that the host keeps forcing into
iref flows to vss through the power-down switch of lld_bias. The table below
lists every path from vdd to vss with en low, with its current late in the
2 ms off time of the enable bench. The core and lld_bias currents were taken
from 0 V sources in the vdd branch of each block, in a copy of the enable
bench with all three blocks extracted (`signoff sim` of that copy at
typical, commit 1ab48a4, with the earlier DAC). The DAC's two paths were
taken the same way on its schematic (commit 0906771, typical and fast_hot).
Neither copy is part of CI.

| Path | State with en low | Current at typical | Current at fast_hot |
|---|---|---|---|
| iref through Rshift and the power-down switch | on, the host's reference | 100 uA, excluded from pd_current | |
| core: RD1, stage 1 and tail 1; RD2, stage 2 and tail 2 | tails off, vbn at 8 mV | 1.38 uA | about 54 uA |
| lld_bias: enable inverter, reference cascode, copy for the DAC | inverter static, copy off | 0.3 nA | |
| lld_dac: PMOS tie through the off lv cascodes and mirrors | tie on, every cascode gate at vss | 0.49 uA | 16.2 uA |
| lld_dac: switching-level leg | turnaround off | 1.6 nA | 52 nA |
| returned through the coupling capacitors | the cathode capacitor still charging | 0.28 uA, added back | |

pd_current at typical is given in 2.1. At fast_hot the core's off tails and
the tie leak far more, so the bound of 10 uA holds at typical only, and the
stretch row pd_current_corners stays open (signoff/pending).

### 2.4 Extracted netlists

Magic writes one device a finger (976 devices in the core, 1 516 in the
DAC), which made the benches of the whole IP an order of magnitude slower.
`make pex` writes Magic's extraction of each block again with every set of
parallel MOS devices merged (the fingers of a device and the units of one
DAC group alike), parallel MIM plates of the same two nets joined with their
area and perimeter summed, and every wiring capacitor kept, and the whole IP
simulates those netlists. The DAC then holds 100 MOS devices (the 99 of its
schematic and one merged dummy) and 5 MIM plates. Joining the MIM plates
moved no figure of the ac bench and no trim figure by more than the solver's
tolerance at typical (note on the extraction merge). The kit's model gives a finger written as its own
device the fringe capacitance of a whole device, so Magic's own netlist of the
core carries more gate capacitance on o1 than the merged one. The bandwidth
is therefore also held on Magic's netlist of the core alone, by the row
core_f3db. At slow_cold the whole IP gave an upper -3 dB frequency of
605 MHz on the merged netlist of the core and 493.5 MHz (0.80 dB above
450 MHz) on Magic's per-finger netlist (`make crossings-fingers`, commit
b005489, with lld_bias and lld_dac as schematics).

### 2.5 Planted faults

Each planted fault is a patch in tests/faults/ that the faults check of
signoff applies to a copy of the project, and each was caught in the CI run
named in 2.1.

| Fault | Slip | Configuration | Caught by |
|---|---|---|---|
| reversed_code_pins | the code pins wired in reverse order at the top level | dalvcsel | codes_step_min, -5.70 mA at typical |
| seg6_decoded_from_code2 | the drive gate of segment 6 takes nc2 in place of nc3, in the DAC's schematic and layout script, so the segment follows code4 and code2 | dalvcsel, DAC rebuilt and extracted | codes_step_min, -1.37 mA at typical |
| stage2_load_length_slip | RD2 entered 2.6 um long instead of 26 um, in the schematic and the layout alike, which moved the model's rd2 from 24.8 to 10.0 ohm (model bench at typical on a patched copy, outside CI, commit edc7773) | dalvcsel, core rebuilt and extracted | gm, 9.57 mS at slow_hot_low |
| level_switch_on_vdd | the switch of the DAC's level-shift leg gated by vdd instead of en, in the schematic and layout script | dalvcsel, DAC rebuilt and extracted | pd_current, 13.13 uA at typical |
| stage1_drain_net_slip | o1p named twice in the stage 1 nets of the layout script | lld_core, layout rebuilt | LVS |
| seg3_unit_on_seg1_gate | one unit of segment 3 wired to segment 1's cascode gate in the DAC's layout script | lld_dac, layout rebuilt | LVS |

One more patch, hv_row_without_ties, draws each half of the DAC's hv cascode
as one part of 72 fingers with no tie between them. The faults check of
signoff does not apply it, because its drc passes such a row. The pytest
test of tools/latchup.py applies it to a copy of the layout script, draws
the copy with Magic and passes only when the check finds the middles of both
halves more than 20 um from a tie.

### 2.6 Recorded runs

Every recorded run below was made before the bias tree and the DAC were
drawn, with lld_bias and lld_dac as schematics of their earlier design (a
2.0 mA base leg, no enable and binary bits), and each results file names its
commit. None was run again on the DAC built from one unit cell, so these
records stand open in signoff/pending (crossings_drawn_blocks).

| Record | Figure | Result | Commit |
|---|---|---|---|
| `make crossings` (doc/runs/crossings.md) | every row at ten crossings | all held, lowest Gm 18.74 mS | afc5535 |
| `make crossings-fingers` | f3db at slow_cold, merged and per-finger netlist of the core | 605.0 and 493.5 MHz | b005489 |
| `make sequencing` (doc/runs/sequencing.md) | peak VCSEL current, vdd first, 10 us anode ramp | 8.98 to 9.72 mA for a 6 mA bias; anode first, no overshoot | dda89c2 |
| `make thd-record` (doc/runs/thd.md) | THD at 100 mVpp, 100 MHz, model and transistors | 0.977 and 0.996 % | 80eb88c |
| `make im3-record` (doc/runs/im3.md) | IM3, 195 and 205 MHz | -43.2 dBc model, -43.8 dBc transistors | 80eb88c |
| `make gm-record` (doc/runs/gm_code.md) | Gm over codes 0 to 31 | model within 0.013 dB of the transistors | 3c74390 |
| `make trim-record` (doc/runs/trim.md) | trimmed bias error, 100 samples | 2.07 % worst | 80eb88c |
| `make area-record` (doc/runs/operating_area.md) | largest input for 3 % THD | 65 mVpp at code 0 to 134 mVpp at code 31 (lowest corner) | 3286297 |

Every figure not met is listed with its reason in signoff/pending, which CI
prints.

## 3 Use

Two commands do all the set-up and work on a machine with the chip tools:

| Command | What it does |
|---|---|
| `make` | installs the Python packages of requirements.txt, netlists the xschem leaves, draws and extracts the three blocks, compiles the model, then runs every bench of the whole IP at the typical corner and prints the figures |
| `make test` | runs the pytest tests of the scripts, builds the netlists, layouts, extractions and model, holds every drawn block to the latch-up rule LU.b (`make latchup`), then runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

Further targets build parts or make the recorded runs:

| Command | What it does |
|---|---|
| `make layout` | draws every block with its script layout/CELL.tcl and writes build/layout/CELL.gds |
| `make latchup` | measures how far every part of N+ Activ outside NWell lies from a substrate tie in each drawn block, and fails where one lies more than 20 um away (LU.b) |
| `make pex` | extracts every block and writes build/pex/CELL.spice with its parallel fingers merged |
| `make layout-png` | draws doc/CELL_layout.png of every block from its GDS |
| `make model` | compiles the Verilog-A model model/dalvcsel.va with openvaf into build/model/dalvcsel.osdi |
| `make crossings` | runs the ac, thd, trim, power, loop and enable benches once at each crossing of benches/crossings.toml, and the ac bench on Magic's per-finger netlist of the core at slow_cold, and writes doc/runs/crossings.md |
| `make crossings-fingers` | reruns only the per-finger case of the crossings record |
| `make sequencing` | powers the IP up in both supply orders over a bounded set of anode ramps at typical, slow_cold and fast_hot and writes doc/runs/sequencing.md |
| `make thd-record` | runs THD at typical on the model over 25 to 200 mVpp and 100 to 300 MHz and on the transistors at four of those points, and writes doc/runs/thd.md |
| `make im3-record` | runs the two-tone IM3 near 200 MHz at typical on the model and on the transistors, and writes doc/runs/im3.md |
| `make gm-record` | runs Gm and bias current at every code at typical on the model and on the transistors, and writes doc/runs/gm_code.md |
| `make trim-record` | runs the trim bench at typical with 100 mismatch samples and writes doc/runs/trim.md |
| `make area-record` | runs THD at 100 mVpp against code and searches the largest input for 3 % THD at codes 0, 5, 10, 21 and 31, at typical, slow_cold and fast_hot, and writes doc/runs/operating_area.md |
| `make records` | runs the five records above |
| `make plots` | draws the curves of doc/gm_frequency.png, doc/thd_amplitude.png, doc/bias_code.png and doc/operating_area.png with matplotlib, and the layout pictures |

The recorded runs are not part of CI. Each writes its table even when a row
misses or a run fails, and then exits non-zero. `make -k records` goes on to
the next record after one that fails.

CI runs `bash .ci/run`, which installs the apt packages it needs, checks for
the tools of the machine image (openvaf among them) and calls `make test`.
`make test` ran for 1 453 s (24 minutes) in a fresh clone of commit a18705b
on 8 cores with an empty HOME, and all four configurations ended SIGNOFF PASS.
The table below gives the wall time of each part, as .ci/run prints it.

| Part | Wall time (s) |
|---|---|
| pytest (318 tests) | 15 |
| build (netlists, layouts, extraction, model) | 29 |
| latchup (make latchup) | 1 |
| dalvcsel.toml, spec rows | 1 110 |
| dalvcsel.toml, planted faults | 67 |
| lld_bias.toml | 7 |
| lld_core.toml | 36 |
| lld_dac.toml (dac_dnl 171 s) | 188 |
| whole run | 1 453 |

Most of the time goes into the thd and trim benches of the whole IP, which
run 8 mismatch samples at several corners (note on the CI time). The wall
time varies between runs on the same machine: the CI run of commit 28ebfb3,
with the same benches, took 1 855 s, its single thd runs 200 to 246 s each.

The project needs `signoff`, the sign-off command of the machine image, along
with ngspice, xschem, Magic, openvaf and the IHP SG13G2 kit under $PDK_ROOT.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in signoff/pending.

The IP has no clocked logic, because the trim code is a static pin bus and en
a static pin, both decoded by gates inside the DAC and the bias tree, so
there is no synthesis or place-and-route flow.

## 4 Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, the DAC's unit cell, project xschemrc |
| spice/ | hand-written top level |
| layout/ | Magic scripts of the three blocks and the GDS fix-up for rppd |
| model/ | Verilog-A model of the whole IP, described in doc/model.md |
| benches/ | ngspice decks, the bench models of the VCSEL, bias tees and sources, the harness, the configurations of the recorded runs |
| tools/ | measurement scripts: FFT THD, latch-up distances, -3 dB point and Rout, trim search, loop gain, DAC linearity, bias copy drift, input swing search, model fit, finger merging, recorded-run tables, plots and layout pictures |
| tests/ | pytest tests; tests/cases/ holds inputs that the project generates, tests/faults/ the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its curves, design review table, layout descriptions, model description, design notes, and the recorded runs in doc/runs/ |
