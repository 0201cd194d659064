*-------------------------------------------------------------------------------
* models.spice   bench models of the VCSEL, bias tees and sources
*-------------------------------------------------------------------------------

* The junction is held at 27 C by its instance temperature, so the laser
* keeps 1.6 V at 1 mA at every corner.
.model dvcsel d is=3.72e-17 n=2

*-------------------------------------------------------------------------------
* VCSEL, 50 ohm series, 0.5 pF across the junction
*-------------------------------------------------------------------------------
.subckt vcsel anode cathode
rseries   anode  j      50
cjunction j      cathode 0.5p
vjunction j      jp     0
djunction jp     cathode dvcsel temp=27
.ends vcsel

*-------------------------------------------------------------------------------
* bias tee, 1 uH, Q 20 at 100 MHz, self-resonance 1 GHz
*-------------------------------------------------------------------------------
.subckt biastee a b
lchoke    a      m      1u
rwinding  m      b      1
rloss     a      b      13k
cself     a      b      25.3f
.ends biastee

*-------------------------------------------------------------------------------
* VCSEL with its coupling, bias tees and anode rail
*-------------------------------------------------------------------------------
* ramp = 0 holds the rail at vanode from the start, for benches that begin at
* the operating point. The ramps of the rail, the supply and the reference
* begin at start.
.subckt vcsel_load outp outn isink vss vanode=3.3 ramp=10u start=0
vcouplep  outp   cp     0
ccouplep  cp     anode  10n
vcouplen  outn   cn     0
ccouplen  cn     cathode 10n
xteea     rail   anode  biastee
xteek     cathode isink biastee
xlaser    anode  cathode vcsel
vrail     rail   vss    dc {vanode} pwl(0 {ramp > 0 ? 0 : vanode} {max(ramp, 1e-9)} {vanode}) td={start}
.ends vcsel_load

*-------------------------------------------------------------------------------
* IF source, 50 ohm per side
*-------------------------------------------------------------------------------
* vpp is the differential peak-to-peak swing; acmag is the differential AC
* magnitude; the sine starts at delay.
.subckt if_source inp inn vss vcm=0.8 vpp=0 freq=100meg delay=0 acmag=0
vsourcep  sp     vss    dc {vcm} ac {acmag/2}     sin({vcm} {vpp/4} {freq} {delay})
vsourcen  sn     vss    dc {vcm} ac {acmag/2} 180 sin({vcm} {-vpp/4} {freq} {delay})
rsourcep  sp     inp    50
rsourcen  sn     inn    50
.ends if_source

*-------------------------------------------------------------------------------
* supply rail, reference current and code pin
*-------------------------------------------------------------------------------
.subckt supply node vss value=1.2 ramp=0 start=0
vsupply   node   vss    dc {value} pwl(0 {ramp > 0 ? 0 : value} {max(ramp, 1e-9)} {value}) td={start}
.ends supply

.subckt reference vdd iref ramp=0 start=0
* ngspice takes no td on a PWL current source, so the ramp is a single pulse
ireference vdd   iref   dc 100u pulse({ramp > 0 ? 0 : 100e-6} 100e-6 {start} {max(ramp, 1e-9)} 1e-9 1 2)
.ends reference

* level in volts; the pin steps to it at time at, with a 1 ns edge.
.subckt code_pin pin vss level=0 at=0
vcode     s      vss    dc {level} pwl(0 {at > 0 ? 0 : level} {max(at, 1e-12)} {at > 0 ? 0 : level} {max(at, 1e-12) + 1e-9} {level})
rcode     s      pin    1k
.ends code_pin

* The pin holds level0 and steps to level1 to level5 at t1 to t5, each with a
* 1 ns edge, so one transient can walk a code through a sequence.
.subckt code_pin_steps pin vss level0=0 level1=0 level2=0 level3=0 level4=0 level5=0 t1=1 t2=2 t3=3 t4=4 t5=5
vcode     s      vss    dc {level0} pwl(0 {level0} {t1} {level0} {t1 + 1e-9} {level1} {t2} {level1}
+                                    {t2 + 1e-9} {level2} {t3} {level2} {t3 + 1e-9} {level3} {t4} {level3}
+                                    {t4 + 1e-9} {level4} {t5} {level4} {t5 + 1e-9} {level5})
rcode     s      pin    1k
.ends code_pin_steps

* The pin follows the supply ramp, and with off > 0 it falls at off and rises
* again at on, each with a 10 ns edge.
.subckt enable_pin pin vss level=1.2 ramp=0 start=0 off=0 on=0
vramp     s      vss    dc {level} pwl(0 {ramp > 0 ? 0 : level} {max(ramp, 1e-9)} {level}) td={start}
vdrop     s      d      dc 0 pulse(0 {off > 0 ? level : 0} {max(off, 1e-9)} 10n 10n {max(on - off - 10n, 1e-9)} 1)
renable   d      pin    1k
.ends enable_pin
