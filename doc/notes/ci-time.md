# CI time of the whole IP

`make test` took 4 370 s in a fresh clone on 8 cores (CI run of commit
8995682), against an aim of 30 minutes. The spec check of dalvcsel.toml took
1 646 s and its planted faults 1 970 s. Nearly all of it is spent in the
transients and trim searches of the whole IP, which every row reruns at each
of its corners and samples, and a planted fault reruns its row in the same
way.

## 1 Cost of one run

Every bench of signoff/dalvcsel.toml was run once at typical with no samples,
one at a time, on the present extracted blocks (`signoff sim
signoff/dalvcsel.toml BENCH --corner typical --samples 0`, commit de86c8b).
The table below gives the seconds of one run. Each `signoff sim` adds about
20 s of extraction and LVS of the three blocks before the first run.

| Bench | One run (s) | Kind of run |
|---|---|---|
| ac | 11 | three AC sweeps at codes 0, 21 and 31 |
| thd | 193 | 400 ns transient at a 5 ps step, 80 033 points |
| trim | 202 | 118 operating points, each from zero with gmin stepping |
| loop | 1.8 | AC loop gain |
| power | 8 | 20 us power-up |
| function | 104 | 18.4 us power-up, then the sine |
| offset | 2.7 | one operating point |
| model | 19.6 | transistor decks and model comparison |
| enable | 10.4 | 2.1 ms with en low for 2 ms |
| codes | 1.8 | DC sweep of codes 0 to 31 |

## 2 Cost of the rows

A row runs its bench at every corner it lists (all five where it lists none),
with 8 mismatch samples a corner where it has samples, and at each entry of
its at key. Rows of one bench share a run at the same corner and sample. The
table below gives the runs of each bench in a whole `signoff run` and their
CPU time from section 1.

| Bench | Rows | Runs | CPU (s) |
|---|---|---|---|
| ac | gm, f3db (5 corners); rout (5 corners at 3 temperatures) | 20 | 220 |
| thd | thd (8 samples at 3 corners); thd_slow_hot_low (8 samples); thd_typical, modulation_index (5 corners) | 37 | 7 140 |
| trim | dac_code0, dac_code31, dac_step_min, dac_step_max, bias_trimmed, bias_untrimmed (8 samples at 3 corners); replica_vds (4 corners) | 28 | 5 660 |
| function | function_typical, function (5 corners) | 5 | 520 |
| model | model_gm, model_im3 (5 corners) | 5 | 98 |
| enable | pd_current, pd_current_corners, pd_off_time, pd_on_peak, pd_on_settle (5 corners) | 5 | 52 |
| offset | offset (8 samples) | 8 | 22 |
| loop | dac_loop (5 corners) | 5 | 9 |
| power | power, power_settled (typical) | 1 | 8 |
| codes | codes_code0, codes_code31, codes_step_min, codes_step_max (3 corners) | 3 | 5 |

The sum, 13 730 s of CPU, is 1 716 s on 8 cores, close to the 1 646 s of the
CI run. The thd and trim benches take 93 % of it.

## 3 Cost of the planted faults

A fault reruns only its row, after the build of its patched copy and the
extraction of its blocks. Aimed at a trim row with samples, a fault costs 24
trim runs, three rounds of 8 on 8 cores or about 610 s. Each fault is
therefore aimed at a row of a short bench without samples, as listed below.

| Fault | Row before | Row now | Runs now | Estimate now (s) |
|---|---|---|---|---|
| reversed_code_pins | dac_step_min (24 trim runs) | codes_step_min | 3 codes runs | 25 |
| drive_inverters_on_code | dac_code0 (24 trim runs) | codes_code0 | 3 codes runs, DAC rebuilt in 19 s | 45 |
| stage2_load_length_slip | gm | gm | 5 ac runs, core rebuilt in 9 s | 45 |
| level_switch_on_vdd | pd_current | pd_current | 1 enable run, DAC rebuilt in 19 s | 50 |

By hand on patched copies at typical, slow_cold and fast_hot, codes_step_min
read -5.71 to -5.75 mA with the code pins reversed and codes_code0 read 6.11
to 6.16 mA with the drive inverters on their code nets, against the present
DAC.
