# Core transconductance at slow and hot devices with low resistors

With RS2 at 7 ohm the lowest transconductance was not at a locked corner. ss
devices with res and cap bcs at 85 C and 1.08 V gave 15.62 mS at code 0, only
0.35 dB above the limit, against 17.3 mS at fast_hot (schematic, ac bench).

Cause. 1/gm1 is near 52 ohm there, 2.6 times RS1, so A1 follows RD1 alone and
the rppd ratio of RD1 to RS1 does not track. Low RD1 (res bcs) with slow, hot
devices gives the lowest A1, and the low supply and slow devices also lower
gm2. Extracted capacitance and wire resistance can only lower the figure.

Fix. The crossing is the corner slow_hot_low of the sign-off configuration, so
every row without its own corner list holds there. RS2 was cut from 8.7 um to
5.2 um of rsil (7.0 to 4.5 ohm at typical), which raised Gm at code 0 to
17.60 mS there (1.4 dB). THD under 8 mismatch samples at slow_cold rose to
1.68 % at worst, f3db fell to 601 MHz at slow_cold, and Rout stayed within
38.0 to 62.0 ohm (schematic, ac and thd benches, one corner at a time).

Drawing the core showed that the straps of the source paths cost a further
5.3 to 7.4 % of Gm by hand estimate, which no simulation includes, and that
left too little of the 1 dB. RS1 was widened from 10 um to 12 um of rppd
(20.0 to 16.7 ohm at typical), which raised Gm at code 0 at slow_hot_low to
18.74 mS on the extracted core (merged fingers, `signoff run
signoff/dalvcsel.toml`). With the lumped strap estimate taken off, that is
17.35 mS, 1.3 dB above the limit. THD under mismatch at slow_cold rose to
1.82 % at worst and THD at typical to 1.00 %.
