# Trim sample refused on a two-node singular-matrix warning

With the DAC built from unit cells, the trim bench with 8 mismatch samples at
typical gave no figures in sample 3, so bias_trimmed, bias_untrimmed and the
four DAC rows read "not measured" (schematic, `signoff sim
signoff/dalvcsel.toml trim --corner typical --samples 8 -j 2`, commit
25e720a).

Cause. Inside a dynamic gmin stepping that completed, ngspice warned
"singular matrix: check nodes xdut.xdac.xbase_3.mirror_drain and
xdut.xdac.xbase_8.mirror_drain". Each unit now has its own inner nodes, and
two units of one leg can meet the same singular step. The trim script
excuses a singular-matrix warning inside a completed stepping only in the
one-node form ("check node X"), so the two-node form failed the run.

Fix. Not made here, because tools/trim.py belongs to the integration. With
the pattern widened to `check nodes? \S+(\s+and\s+\S+)?` in a working copy,
the same run at commit 5e4bfef gave figures in all 8 samples: bias_trimmed
0.86 to 2.07 %, code 0 1.945 to 1.993 mA, code 31 7.98 to 8.17 mA, steps
0.192 to 0.200 mA.

The same form stopped the nominal run at slow_hot_low (`signoff sim
signoff/dalvcsel.toml trim loop --corner typical,slow_cold,fast_hot,slow_hot_low
--samples 0 -j 2`, commit 6e576e1, nodes of xbit3_3 and xbit3_4), so the
replica_vds row of the whole IP depends on the wider pattern as well. With it
in a working copy that run gave code 20, 1.76 % trimmed and 445 mV of replica
hv drain-source voltage. The 8 samples at slow_cold passed with the script as
it stands (bias_trimmed 0.99 to 2.11 %).

