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
| lld_core | xschem/lld_core.sch | both pairs, RD1, RS1, RD2, RS2, both tails |
| lld_bias | xschem/lld_bias.sch | cascoded reference for iref giving vbn, a 100 uA copy sunk from the DAC (vbd), decoupling |
| lld_dac | xschem/lld_dac.sch | PMOS turnaround, replica leg, base leg, five binary bits with lv cascodes and hv cascodes, source switches, soft start, isink bypass |
| dalvcsel | spice/dalvcsel.spice | the three leaves and the estimated wire loads |

## 2 Results

The figures below come from `signoff run signoff/dalvcsel.toml` on
2026-12-22, on the schematic netlists of all three blocks (no block is drawn
yet). Typical is tt, 1.2 V, 27 C; the worst value is taken over typical,
slow_cold (ss, 1.08 V, -40 C, res and cap wcs) and fast_hot (ff, 1.32 V,
85 C, res and cap bcs). Rows with samples ran 8 fixed-seed mismatch samples a
corner.

| Row | Figure | Limit | Typical | Worst (where) | Source |
|---|---|---|---|---|---|
| gm | ac.gm_ms, lowest of codes 0, 21, 31 | >= 15 mS | 20.9 | 17.3 (fast_hot) | schematic |
| f3db | ac.f3db_mhz | >= 450 MHz | 705 | 644 (slow_cold) | schematic |
| rout | ac.rout_ohm at -40, 27, 85 C | 35 to 70 ohm | 50.0 | 38.3 (fast_hot, -40 C), 62.7 high | schematic |
| thd | thd.thd_pct | <= 3 % | 0.69 | 1.12 (slow_cold) | schematic |
| thd_typical (stretch) | thd.thd_pct | <= 1 % | 0.69 | | schematic |
| bias_trimmed | trim.error_pct | <= 5 % | 2.50 | 2.57 (fast_hot) | schematic |
| bias_untrimmed (reported) | trim.untrimmed_error_pct | none | 3.68 | 4.40 (fast_hot) | schematic |
| power | power.core_mw | <= 22 mW | 18.9 | | schematic |
| function_typical, function | function.gm_ms | >= 15 mS | 23.8 | 19.7 (fast_hot) | schematic |
| modulation_index (reported) | thd.mod_index | none | 0.233 | | schematic |
| offset (reported) | offset.offset_mv | none | -6.0 to 0.03 | | schematic |
| dac_loop | loop.phase_margin_deg | >= 45 deg | 97.5 | 94.0 (slow_cold) | schematic, signoff sim |
| model_gm | model.gm_error_db | <= 0.5 dB | open | | model not written |
| model_im3 (stretch) | model.im3_dbc | <= -40 dBc | open | | model not written |

The project adds rows of its own, with the same corners and samples.

| Row | Figure | Bound | Typical | Worst | Source |
|---|---|---|---|---|---|
| dac_code0 | trim.i_code0_ma | 1.7 to 2.3 mA | 1.97 to 2.04 | 1.95 to 2.07 | schematic |
| dac_code31 | trim.i_code31_ma | 6.8 to 9.2 mA | 7.89 to 8.15 | 7.78 to 8.26 | schematic |
| dac_step_min | trim.step_min_ma | >= 0.12 mA | 0.186 | 0.185 (slow_cold) | schematic |
| dac_step_max | trim.step_max_ma | <= 0.27 mA | 0.199 | 0.201 (fast_hot) | schematic |
| power_settled | power.probe_avg_ua | <= 10 uA | 0.06 | | schematic |
| replica_vds (reported) | trim.replica_vds_mv | none | 405 | 338 (fast_hot, sample) | schematic, signoff sim |

The dac_loop and replica_vds rows come from `signoff sim` runs of the loop
and trim benches, with slow_hot_low included, after the DAC replica was
referenced to a replica of the hv source (see the note on the replica in
triode). The other rows predate that change, and the next `signoff run`
replaces them.

Every item not yet built or met is listed with its reason in signoff/pending,
which CI prints. The core layout, the extracted rows, the Verilog-A model, the
planted faults and the datasheet are among them.

## 3 Use

Two commands do all the set-up and work on a machine with the chip tools:

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves, then runs every bench at the typical corner and prints the figures |
| `make test` | runs the pytest tests of the measurement scripts, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make crossings` | runs the ac, thd, trim and power benches once at each crossing corner of benches/crossings.toml and writes doc/runs/crossings.md |
| `make sequencing` | powers the IP up in both supply orders over a bounded set of anode ramps at typical, slow_cold and fast_hot and writes doc/runs/sequencing.md |

The last two are recorded runs outside CI. Each takes a few minutes on two
cores and writes its table even when a row misses or a run fails, and then
exits non-zero.

CI runs `bash .ci/run`, which installs the Python packages, checks for the
tools of the machine image and calls `make test`. `make test` took 124 s
in a fresh clone on 8 cores, with an empty HOME.

The project needs `signoff`, the sign-off command of the machine image, along
with ngspice, xschem and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending.

## 4 Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, project xschemrc |
| spice/ | hand-written top level |
| benches/ | ngspice decks, the bench models of the VCSEL, bias tees and sources, the harness |
| tools/ | measurement scripts: FFT THD, -3 dB point and Rout, trim search, loop gain |
| tests/ | pytest tests; tests/cases/ holds inputs that the project generates |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes, and the recorded runs in doc/runs/ |
