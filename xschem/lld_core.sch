v {xschem version=3.4.7 file_version=1.2
*-------------------------------------------------------------------------------
* lld_core.sch   two-stage degenerated NMOS differential core
*-------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {1.5 mA a side at 5 uA/um,
VGS1 under 0.5 V slow and cold} 110 -420 0 0 0.25 0.25 {}
T {matched to M1P} 920 -420 0 0 0.25 0.25 {}
T {186 ohm, o1 drop under 0.3 V
at res wcs, A1 near 2.4} 110 -580 0 0 0.25 0.25 {}
T {matched to RD1P} 920 -580 0 0 0.25 0.25 {}
T {16.7 ohm with contacts, Gm
margin with low resistors} 110 -270 0 0 0.25 0.25 {}
T {matched to RS1P} 920 -270 0 0 0.25 0.25 {}
T {tail1, 30 units of 100 uA,
long channel} 320 -80 0 0 0.25 0.25 {}
T {19 ohm of the
26 ohm output load} 1170 -700 0 0 0.25 0.25 {}
T {matched to RD2P} 1980 -700 0 0 0.25 0.25 {}
T {7.5 ohm rppd halves
the rsil tempco of Rout} 1170 -580 0 0 0.25 0.25 {}
T {matched to RD3P} 1980 -580 0 0 0.25 0.25 {}
T {6 mA a side, gm2 near 70 mS,
VGS2 under 0.6 V slow and cold} 1170 -420 0 0 0.25 0.25 {}
T {matched to M2P} 1980 -420 0 0 0.25 0.25 {}
T {4.5 ohm, Gm margin slow
and hot at low supply} 1170 -270 0 0 0.25 0.25 {}
T {matched to RS2P} 1980 -270 0 0 0.25 0.25 {}
T {tail2, 120 units of 100 uA,
long channel} 1380 -80 0 0 0.25 0.25 {}
T {stage 1} 580 -860 0 0 0.5 0.5 {}
T {stage 2} 1640 -860 0 0 0.5 0.5 {}
N 60 -760 1900 -760 {}
N 60 -20 1900 -20 {}
N 440 -760 440 -570 {}
N 440 -510 440 -440 {}
N 440 -440 440 -410 {}
N 440 -440 520 -440 {}
N 440 -350 440 -270 {}
N 440 -380 570 -380 {}
N 400 -380 320 -380 {}
N 440 -210 440 -170 {}
N 840 -760 840 -570 {}
N 840 -510 840 -440 {}
N 840 -440 840 -410 {}
N 840 -440 760 -440 {}
N 840 -350 840 -270 {}
N 840 -380 710 -380 {}
N 880 -380 960 -380 {}
N 840 -210 840 -170 {}
N 440 -170 640 -170 {}
N 840 -170 640 -170 {}
N 640 -170 640 -140 {}
N 640 -80 640 -20 {}
N 640 -110 770 -110 {}
N 600 -110 520 -110 {}
N 1500 -760 1500 -690 {}
N 1500 -630 1500 -570 {}
N 1500 -510 1500 -440 {}
N 1500 -440 1500 -410 {}
N 1500 -440 1420 -440 {}
N 1500 -350 1500 -270 {}
N 1500 -380 1630 -380 {}
N 1460 -380 1380 -380 {}
N 1500 -210 1500 -170 {}
N 1900 -760 1900 -690 {}
N 1900 -630 1900 -570 {}
N 1900 -510 1900 -440 {}
N 1900 -440 1900 -410 {}
N 1900 -440 1980 -440 {}
N 1900 -350 1900 -270 {}
N 1900 -380 1770 -380 {}
N 1940 -380 2020 -380 {}
N 1900 -210 1900 -170 {}
N 1500 -170 1700 -170 {}
N 1900 -170 1700 -170 {}
N 1700 -170 1700 -140 {}
N 1700 -80 1700 -20 {}
N 1700 -110 1830 -110 {}
N 1660 -110 1580 -110 {}
N 1420 -440 1340 -440 {}
N 1980 -440 2060 -440 {}
C {iopin.sym} 60 -760 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} 60 -20 0 1 {name=p_vss lab=vss}
C {ipin.sym} 320 -380 0 0 {name=p_inp lab=inp}
C {ipin.sym} 960 -380 0 1 {name=p_inn lab=inn}
C {opin.sym} 1340 -440 0 1 {name=p_outp lab=outp}
C {opin.sym} 2060 -440 0 0 {name=p_outn lab=outn}
C {ipin.sym} 520 -110 0 0 {name=p_vbn lab=vbn}
C {sg13g2_pr/rppd.sym} 440 -540 0 0 {name=RD1P
w=4u
l=2.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=186.25}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -380 0 0 {name=M1P
l=0.3u
w=300u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 -240 0 0 {name=RS1P
w=12u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=16.661}
C {lab_pin.sym} 520 -440 0 1 {name=l_10 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 440 -310 0 1 {name=l_11 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 570 -380 0 1 {name=l_12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 840 -540 0 1 {name=RD1N
w=4u
l=2.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=186.25}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -380 0 1 {name=M1N
l=0.3u
w=300u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 840 -240 0 1 {name=RS1N
w=12u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=16.661}
C {lab_pin.sym} 760 -440 0 0 {name=l_16 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 840 -310 0 0 {name=l_17 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 710 -380 0 0 {name=l_18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -110 0 0 {name=MT1
l=1u
w=600u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 640 -170 0 1 {name=l_20 sig_type=std_logic lab=t1}
C {lab_pin.sym} 770 -110 0 1 {name=l_21 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 1500 -660 0 0 {name=RD2P
w=10u
l=26u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
value=19.082}
C {sg13g2_pr/rppd.sym} 1500 -540 0 0 {name=RD3P
w=30u
l=0.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=7.5323}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -380 0 0 {name=M2P
l=0.3u
w=600u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1500 -240 0 0 {name=RS2P
w=10u
l=5.2u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
value=4.5365}
C {lab_pin.sym} 1500 -600 0 1 {name=l_26 sig_type=std_logic lab=d2p}
C {lab_pin.sym} 1500 -310 0 1 {name=l_27 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1630 -380 0 1 {name=l_28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -380 0 0 {name=l_29 sig_type=std_logic lab=o1p}
C {sg13g2_pr/rsil.sym} 1900 -660 0 1 {name=RD2N
w=10u
l=26u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
value=19.082}
C {sg13g2_pr/rppd.sym} 1900 -540 0 1 {name=RD3N
w=30u
l=0.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=7.5323}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -380 0 1 {name=M2N
l=0.3u
w=600u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1900 -240 0 1 {name=RS2N
w=10u
l=5.2u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
value=4.5365}
C {lab_pin.sym} 1900 -600 0 0 {name=l_34 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 1900 -310 0 0 {name=l_35 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1770 -380 0 0 {name=l_36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -380 0 1 {name=l_37 sig_type=std_logic lab=o1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -110 0 0 {name=MT2
l=1u
w=2400u
ng=480
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 -170 0 1 {name=l_39 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1830 -110 0 1 {name=l_40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -110 0 0 {name=l_41 sig_type=std_logic lab=vbn}
