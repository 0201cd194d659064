=====================================
dalvcsel design review of the plan
=====================================

1 Result
========

The plan was reviewed twice against the specification by reviewers with no
part in it, by hand calculation on the kit's models and corners. Each finding
below was a concrete failing case. The table gives the case, its severity, the
fix taken or the reason for none, and the bench or run that covers it. Rows
R1 to R10 come from the first review and S1 to S3 from the second.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A test current into outp and outn also flows through the AC-coupled
       VCSEL, so a plain V/I reading gives Rout in parallel with about 58 ohm,
       near 27 ohm at every corner.
     - blocks rout
     - Rout is V(outp,outn) divided by the test current less the current
       through the outp coupling probe.
     - ac bench, rout row; pytest of the measurement on a known 50 ohm source
       with a known load
   * - R2
     - Rout of pure rsil spans about 2 to 1 over process and temperature, so
       it leaves the 35 to 70 ohm window at ss, -40 C, res bcs and at wcs,
       85 C.
     - blocks rout at a crossing
     - Each RD2 is rsil with an rppd segment in series, centred near 51 ohm.
     - rout row at -40, 27 and 85 C at every corner
   * - R3
     - A stage 2 long enough for headroom loads o1 with about 1.2 pF, and with
       RD1 of 251 ohm the o1 pole falls near 530 MHz.
     - blocks f3db
     - Stage 1 runs 1.5 mA a side with a low RD1, and stage 2 is short
       (0.3 um) and wide, with the o1 drop checked at slow_cold.
     - f3db row at every corner, cap wcs included
   * - R4
     - Power-up moves the cathode through 10 nF, so the VCSEL and the coupling
       capacitors take microseconds to settle. A 5 ps step over that time
       costs over a million points, and power read early is wrong.
     - erodes CI time and the power and function rows
     - ac and thd start from the operating point. power and function run from
       power-up with no fixed step and read after settling.
     - power and function benches; CI wall time in the README
   * - R5
     - At power-up isink rises above 4 V while a switched-off bit could hold
       its hv cascode gate at 0 V, beyond the oxide rating.
     - reliability hazard
     - Every hv cascode gate sits at vdd and the code switches the lv legs.
     - supply-sequencing run (make sequencing)
   * - R6
     - A fast anode-rail edge rings 1 uH with 10 nF and drives the stage 2
       drains above their drain-source rating.
     - reliability hazard
     - The anode rail must ramp over 10 us or slower, and every bench ramps it
       so.
     - supply-sequencing run for both supply orders (make sequencing)
   * - R7
     - The THD budget took x1 as 0.15 and named the wrong worst corner. At
       slow_cold A1 near 3 drives stage 2 to x2 near 0.6.
     - erodes margin
     - Budget redone with slow_cold as the worst corner.
     - thd row at every corner, thd_typical stretch row
   * - R8
     - At ff, 85 C, res bcs the transconductance fell to about 16.5 mS, short
       of the 1 dB margin.
     - erodes margin
     - RS2 of about 7 ohm and a wider stage 2.
     - gm row at every corner
   * - R9
     - A mirror error scales every unit, so the trim window is not symmetric
       about code 21.
     - erodes margin
     - The trimmable window is -8 to +14 LSB, and the lv legs are matched
       against the low side.
     - bias_trimmed and bias_untrimmed rows with 8 samples at every corner
   * - R10
     - (10 + code) x 193.5 uA spans 1.935 to 7.93 mA, short of the 2 to 8 mA
       range.
     - cosmetic
     - A base leg of 2.0 mA: code 21 gives 6.06 mA and code 31 gives 8.0 mA.
       The DAC built later from one leg cell went back to a base of 10 units,
       because the spread of the extracted DAC over the three locked corners
       and 8 mismatch samples put code 0 at 1.93 to 2.02 mA and code 31 at
       7.89 to 8.27 mA, inside the project's bounds of 1.7 to 2.3 and 6.8 to
       9.2 mA (CI run named in the README).
     - trim bench, dac_code0 and dac_code31 rows
   * - S1
     - Only code 21 is ever simulated, and 21 reads the same in both bit
       orders. Reversed code pins, or a dead bit 3, pass every row while code 1
       adds 3.1 mA or code 31 gives 6.45 mA.
     - blocks the trim range
     - The trim bench sweeps all 32 codes through the top level at every corner
       and sample.
     - dac_code0, dac_code31, dac_step_min and dac_step_max rows
   * - S2
     - The transconductance is judged at 6 mA only. At 2 mA the VCSEL's
       junction adds about 17 ohm to the load, and Gm falls by about 14 %.
     - erodes margin
     - The ac bench runs codes 0, 21 and 31 and reports the lowest figure.
     - gm and f3db rows at every corner
   * - S3
     - Power read at 8 us, while the anode rail is still ramping, misses the
       current that the coupling capacitors carry into outp and outn, up to
       7.9 mW.
     - could pass a failing power row
     - power and function read and start the sine at 18 us, 8 us after the
       anode ramp ends, and the power bench prints the mean coupling-probe
       current.
     - power row and power_settled row at typical

2 Review of the first circuit
=============================

The first landed schematic was reviewed with short simulations of its own
benches and of probe decks at the three corners and at crossings. Rows T1 to
T7 are the findings, each confirmed by a simulation before the fix was taken.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The replica leg, the resistor chain and mirror_gate of the DAC close a
       loop with a DC gain near 15 and three poles, and no row showed its
       stability. A step response with no overshoot is no phase margin.
     - blocks the stability rule
     - The loop bench breaks the loop at the replica hv drain with a 0 V
       source and a shunt current source and combines the two AC runs by
       Tian's method. The margin is 94 deg or more at every corner.
     - loop bench, dac_loop row; pytest of the arithmetic on known loops
   * - T2
     - While the anode rail ramps over 10 us, the cathode coupling capacitor
       passes about 3.3 mA through the VCSEL on top of a 6 mA bias, a peak of
       8.9 to 9.8 mA.
     - reliability hazard
     - Both parts are off chip, so the power-up order and the anode slew
       limit are stated for the user.
     - supply-sequencing run, both orders, 10 and 55 us ramps
   * - T3
     - ss devices with res and cap bcs at 85 C and 1.08 V gave 15.6 mS at
       code 0, 0.35 dB above the limit, because A1 follows RD1 alone.
     - blocks gm at a crossing
     - The case is the corner slow_hot_low of the configuration. RS2 was cut
       to 4.5 ohm and RS1 to 16.7 ohm, for 1.9 dB there on the extracted
       core, or 1.3 dB with the strap estimate of the layout taken off.
     - gm, f3db, rout, function and thd_slow_hot_low rows at slow_hot_low;
       crossings run
   * - T4
     - THD was simulated on the nominal netlist only, while the second
       harmonic grows with the pair mismatch.
     - erodes margin unseen
     - The thd row runs 8 fixed-seed mismatch samples at every corner.
     - thd and thd_slow_hot_low rows
   * - T5
     - `make test` started with pytest on a machine whose Python had neither
       pytest nor scipy.
     - blocks the set-up rule
     - The Makefile installs the Python packages of requirements.txt before
       the first script runs.
     - `make test` in a clean clone with an empty HOME
   * - T6
     - Via arrays on the resistor heads add 0.4 to 0.8 ohm a side, and a
       capacitance-only extraction hides it. Each ohm in a stage 2 source path
       costs about 3.7 % of Gm.
     - erodes margin unseen
     - The layout script estimates every stage 2 source and drain path
       beside its strap, and the extracted figures state the Gm loss that the
       estimate implies. Two attempts reached 0.38 ohm in the source path and
       0.51 ohm in the drain path (fed along), short of the 0.3 ohm target,
       which stays open.
     - layout script estimates; README table; open item of the pending list
   * - T7
     - At fast_hot the replica hv device of the DAC kept 66 mV and sat in
       triode, and the bias reference cascode kept 85 mV, so code 21 read
       +2.2 % against +0.6 % at typical.
     - erodes bias_trimmed margin
     - A PMOS from replica_top to cascode_gate, its gate on a one-finger
       replica of the hv source, holds replica_top one VSG above it (342 mV
       or more across the replica hv device). Rshift of 1.6 kohm gives the
       reference cascode 128 mV.
     - trim bench, replica_vds row, bias_trimmed and bias_untrimmed rows

3 Review of the drawn core and the model
========================================

The drawn core, the model and the datasheet were read again as a whole, with
a CI run in a clean clone and runs on the extracted core at cases outside the
corners of the configuration. Rows V1 to V3 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At code 0 (2 mA) a 100 mVpp input swings the VCSEL current below its
       1 mA threshold, and THD passed 3 % at two of four corners tried. THD
       is bound at 6 mA only, so no row fails, but the datasheet gave a user
       no operating area.
     - user-facing gap
     - A recorded run gives THD against bias code at 100 mVpp and the
       largest input for 3 % THD at codes 0, 5, 10, 21 and 31, at the three
       locked corners. The datasheet shows the curve and states the rule.
     - operating-area record (make area-record); datasheet curve
   * - V2
     - Magic's per-finger netlist of the core gave 493 MHz for the whole IP
       at slow_cold against 605 MHz on the merged netlist, and only the core
       alone was held on it.
     - erodes margin unseen
     - No limit moves. The crossings record also runs the ac bench on the
       per-finger netlist at slow_cold, and the README states both figures.
     - crossings record (make crossings)
   * - V3
     - The datasheet curves came from a PNG writer and bitmap font of the
       project's own, where a well-kept plotting library does the job.
     - ecosystem
     - matplotlib (Agg) draws every curve, and the project's writer is gone.
     - make plots

4 Reading of power-down, the drawn DAC and bias tree, and the monitor loop
==========================================================================

The plan of power-down, of the drawn bias tree and DAC, and of the
monitor-photodiode loop was read by hand calculation with three small
operating-point decks. Rows U2 and U4 belong to power-down and the drawn
blocks. Rows U1, U3 and U5 belong to the monitor-photodiode loop, which is
not built yet, so the rows that will cover them are named but do not exist.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A set point captured by the loop is lost at every power cycle, and one
       captured with the laser dark is zero, so the code walks to 0 with no
       fault.
     - blocks the loop's purpose (monitor loop)
     - The set point is a pin bus found by the host at the 27 C trim, and
       tracking is frozen while en is low and for a settling time after it
       rises.
     - monitor loop, not built: rows apc_error and apc_order
   * - U2
     - The DAC's level-shift leg draws 11.0 uA from vdd at typical with en
       low, more than the 10 uA power-down budget on its own.
     - blocks pd_current
     - en opens every path from vdd to vss, this leg included. The README
       lists every path in power-down with its current.
     - pd_current row (enable bench)
   * - U3
     - An open monitor photodiode drives the code to 31 and holds it, 58 %
       over the set-point power at -40 C.
     - safety hazard (monitor loop)
     - On fault the DAC falls back to the trim code until en falls.
     - monitor loop, not built: row apc_fault
   * - U4
     - A bias copy row bound to 2 % absolute fails under mismatch, because
       20 by 1 um devices give a copy sigma of 1.3 to 1.6 %.
     - row would fail
     - The row holds the copy's drift from 27 C and nominal supply, which is
       what the trim relies on, and prints the absolute error.
     - bias_copy_drift row of lld_bias.toml (bias bench)
   * - U5
     - Comparator hysteresis lets the code dither over three codes, 6 to 9 %
       of the set point.
     - erodes apc_error (monitor loop)
     - No hysteresis, one strobed decision an update, and the mpd node reset
       before each decision.
     - monitor loop, not built: row apc_dither

5 Review of power-down and the drawn bias tree and DAC
======================================================

The landed power-down, bias tree and DAC were read from a clean CI run, their
netlists, layout scripts and extraction, and a few short simulations of mode
changes of en. Rows W4 and X3 change the core's tails and the vbn reference,
which is planned for the assembly of the IP into one layout, so their fix is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Every unit of the DAC was a source-switched stack, so an off unit's
       mirror and switch drains rested on picoamps. One sweep point of the
       dac bench did not converge in one mismatch sample, and a solver
       option and an excused singular-matrix warning hid the cause.
     - blocks the DAC's sign-off
     - No switch in series with the mirrors. Each group of units is switched
       at its lv cascode gates, every unit drain shares one hv cascode held
       by the base (and by a PMOS tie while en is low), and an off group's
       mirror keeps its middle node at vss. No script excuses a singular
       matrix. The dac bench still adds 1 pS from every node to ground for
       the segmented soft-start rppd of the drawing, which stays open.
     - dac_dnl at every corner and sample of lld_dac.toml; trim rows
   * - W2
     - CI ran 73 minutes against an aim of 30, because the extracted DAC's
       180 MOS devices took about 90 % of every whole-IP transient and the
       planted faults reran rows with mismatch samples.
     - blocks later work
     - About 100 MOS after the units of a group are merged, parallel MIM
       plates merged, and every fault aimed at a short row without samples.
     - CI wall time of each configuration, printed by .ci/run and quoted in
       the README
   * - W3
     - The DAC was 162 159 um2, 78 % of the drawn area, with unit mirrors of
       124 um2 where the matching needs about 3 um2.
     - erodes area
     - Unit mirror of 31 um2, dummies of the unit's size, one hv cascode, a
       bypass sized by the cathode choke.
     - area of lld_dac.toml; dac_dnl with 8 samples
   * - W4
     - With en low at fast_hot the core's off tails leak 54.5 uA.
     - erodes a printed figure
     - Planned for the assembly: vbn gets its own pull-down at the core and
       each tail becomes two series devices.
     - pd_current_corners (stretch), printed at every corner
   * - X1
     - A binary carry switched at the cascode gates cut the DAC current for
       about 100 ns, and the VCSEL current moved 4.7 to 6.1 LSB the wrong
       way on a one-code step.
     - blocks a soft, monotonic code step
     - The three upper code bits drive a thermometer of seven 4-unit
       segments, so a one-code step swaps at most 3 units against 4, and the
       fall of a group's gate is slowed against the rise.
     - dac_glitch_lsb at every corner (glitch bench)
   * - X2
     - A group's turn-on charge came out of the replica loop and dipped the
       base by 11 to 13 %.
     - erodes margin
     - The drive gates run from their own switching level, with its own
       bias leg and decoupling, and the replica's cascode gate sits on the
       same level, so the units copy the replica whatever the level is.
     - dac_glitch_lsb; dac_loop
   * - X3
     - Stacked tails copy a 1 um reference by only 53 to 73 % over the
       corners.
     - blocks thd once W4 is built
     - Planned for the assembly, with W4: the vbn reference becomes the same
       stacked pair.
     - thd, gm and bias_copy_drift at every corner, once built
   * - X4
     - The PMOS ties of the off groups add a power-down path of about 18 uA
       at fast_hot through the off lv cascodes.
     - erodes a printed figure
     - One tie for the shared hv source, on only while en is low. The README
       lists it among the power-down paths with its current at typical and
       fast_hot.
     - pd_current and pd_current_corners; the README's list of power-down
       paths
