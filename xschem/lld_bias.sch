v {xschem version=3.4.7 file_version=1.2
*-------------------------------------------------------------------------------
* lld_bias.sch   reference mirror tree for the tails and DAC
*-------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -520 0 0 0.5 0.5 {}
L 4 -400 -485 -200 -485 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -300 -360 0 0 {name=p2 lab=vbn}
C {opin.sym} -300 -320 0 0 {name=p3 lab=vbd}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=en}
T {reference} 0 -520 0 0 0.5 0.5 {}
L 4 0 -485 700 -485 {}
C {sg13g2_pr/rppd.sym} 60 -400 0 0 {name=Rshift
w=1e-6
l=6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=1597
}
N 60 -430 60 -450 {lab=iref}
C {lab_pin.sym} 60 -450 0 1 {name=l6 sig_type=std_logic lab=iref}
N 60 -370 60 -350 {lab=reference_gate}
C {lab_pin.sym} 60 -350 0 1 {name=l7 sig_type=std_logic lab=reference_gate}
T {1.6 kohm, leaves the cascode 0.13 V
at ff and the unit drain 0.23 V} 120 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -220 0 0 {name=Mreference_cascode
l=4u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -250 80 -270 {lab=reference_gate}
C {lab_pin.sym} 80 -270 0 1 {name=l8 sig_type=std_logic lab=reference_gate}
N 80 -190 80 -170 {lab=mirror_drain}
C {lab_pin.sym} 80 -170 0 1 {name=l9 sig_type=std_logic lab=mirror_drain}
N 40 -220 20 -220 {lab=iref}
C {lab_pin.sym} 20 -220 0 0 {name=l10 sig_type=std_logic lab=iref}
N 80 -220 160 -220 {lab=vss}
C {lab_pin.sym} 160 -220 0 1 {name=l11 sig_type=std_logic lab=vss}
T {wide and long, low VGS leaves
about 0.1 V across it} 200 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -40 0 0 {name=Mreference
l=1u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -70 80 -90 {lab=mirror_drain}
C {lab_pin.sym} 80 -90 0 1 {name=l12 sig_type=std_logic lab=mirror_drain}
N 80 -10 80 10 {lab=vss}
C {lab_pin.sym} 80 10 0 1 {name=l13 sig_type=std_logic lab=vss}
N 40 -40 20 -40 {lab=reference_gate}
C {lab_pin.sym} 20 -40 0 0 {name=l14 sig_type=std_logic lab=reference_gate}
N 80 -40 160 -40 {lab=vss}
C {lab_pin.sym} 160 -40 0 1 {name=l15 sig_type=std_logic lab=vss}
T {tail unit device at 100 uA} 200 -70 0 0 0.25 0.25 {}
T {copy for the DAC} 900 -520 0 0 0.5 0.5 {}
L 4 900 -485 1600 -485 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -220 0 0 {name=Mcopy_cascode
l=4u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 -250 980 -270 {lab=vbd}
C {lab_pin.sym} 980 -270 0 1 {name=l16 sig_type=std_logic lab=vbd}
N 980 -190 980 -170 {lab=copy_drain}
C {lab_pin.sym} 980 -170 0 1 {name=l17 sig_type=std_logic lab=copy_drain}
N 940 -220 920 -220 {lab=iref}
C {lab_pin.sym} 920 -220 0 0 {name=l18 sig_type=std_logic lab=iref}
N 980 -220 1060 -220 {lab=vss}
C {lab_pin.sym} 1060 -220 0 1 {name=l19 sig_type=std_logic lab=vss}
T {matches Mreference_cascode} 1100 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -40 0 0 {name=Mcopy
l=1u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 -70 980 -90 {lab=copy_drain}
C {lab_pin.sym} 980 -90 0 1 {name=l20 sig_type=std_logic lab=copy_drain}
N 980 -10 980 10 {lab=vss}
C {lab_pin.sym} 980 10 0 1 {name=l21 sig_type=std_logic lab=vss}
N 940 -40 920 -40 {lab=reference_gate}
C {lab_pin.sym} 920 -40 0 0 {name=l22 sig_type=std_logic lab=reference_gate}
N 980 -40 1060 -40 {lab=vss}
C {lab_pin.sym} 1060 -40 0 1 {name=l23 sig_type=std_logic lab=vss}
T {matches Mreference, sinks 100 uA from
the DAC. Its gate stays ahead of Rsoft,
because the tail gate leakage drops
0.17 mV across Rsoft at typical} 1100 -70 0 0 0.25 0.25 {}
T {decoupling} 1800 -520 0 0 0.5 0.5 {}
L 4 1800 -485 2500 -485 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -400 0 0 {name=Cvbn1
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
N 1860 -430 1860 -450 {lab=vbn}
C {lab_pin.sym} 1860 -450 0 1 {name=l40 sig_type=std_logic lab=vbn}
N 1860 -370 1860 -350 {lab=vss}
C {lab_pin.sym} 1860 -350 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2020 -400 0 0 {name=Cvbn2
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
N 2020 -430 2020 -450 {lab=vbn}
C {lab_pin.sym} 2020 -450 0 1 {name=l42 sig_type=std_logic lab=vbn}
N 2020 -370 2020 -350 {lab=vss}
C {lab_pin.sym} 2020 -350 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2180 -400 0 0 {name=Cvbn3
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
N 2180 -430 2180 -450 {lab=vbn}
C {lab_pin.sym} 2180 -450 0 1 {name=l44 sig_type=std_logic lab=vbn}
N 2180 -370 2180 -350 {lab=vss}
C {lab_pin.sym} 2180 -350 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2340 -400 0 0 {name=Cvbn4
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
N 2340 -430 2340 -450 {lab=vbn}
C {lab_pin.sym} 2340 -450 0 1 {name=l46 sig_type=std_logic lab=vbn}
N 2340 -370 2340 -350 {lab=vss}
C {lab_pin.sym} 2340 -350 0 1 {name=l47 sig_type=std_logic lab=vss}
T {2.4 pF on the tail gate line, in four
20 um squares (30 um is the largest
that the layout generator draws)} 1860 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -220 0 0 {name=Ccascode
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
N 1860 -250 1860 -270 {lab=iref}
C {lab_pin.sym} 1860 -270 0 1 {name=l26 sig_type=std_logic lab=iref}
N 1860 -190 1860 -170 {lab=vss}
C {lab_pin.sym} 1860 -170 0 1 {name=l27 sig_type=std_logic lab=vss}
T {0.6 pF on the cascode gate line} 1920 -250 0 0 0.25 0.25 {}
T {enable} 0 200 0 0 0.5 0.5 {}
L 4 0 235 1400 235 {}
C {sg13g2_pr/rppd.sym} 60 340 0 0 {name=Rsoft
w=0.5e-6
l=120e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=62.4k
}
N 60 310 60 290 {lab=reference_gate}
C {lab_pin.sym} 60 290 0 1 {name=l60 sig_type=std_logic lab=reference_gate}
N 60 370 60 390 {lab=vbn}
C {lab_pin.sym} 60 390 0 1 {name=l61 sig_type=std_logic lab=vbn}
T {62 kohm with about 32 pF of tail gates and
Cvbn, so both tails ramp over a few us on
either edge. Larger values leave vbn short
of its final value 17 us after power-up} 120 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 520 0 0 {name=Mdisable
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 490 80 470 {lab=reference_gate}
C {lab_pin.sym} 80 470 0 1 {name=l62 sig_type=std_logic lab=reference_gate}
N 80 550 80 570 {lab=vss}
C {lab_pin.sym} 80 570 0 1 {name=l63 sig_type=std_logic lab=vss}
N 40 520 20 520 {lab=disable}
C {lab_pin.sym} 20 520 0 0 {name=l64 sig_type=std_logic lab=disable}
N 80 520 160 520 {lab=vss}
C {lab_pin.sym} 160 520 0 1 {name=l65 sig_type=std_logic lab=vss}
T {takes the 100 uA of iref with 8 mV
across it. Off, the tails then leak
1.7 uA and the copy 6 nA at typical} 200 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 340 0 0 {name=Menable_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 780 310 780 290 {lab=vdd}
C {lab_pin.sym} 780 290 0 1 {name=l66 sig_type=std_logic lab=vdd}
N 780 370 780 390 {lab=disable}
C {lab_pin.sym} 780 390 0 1 {name=l67 sig_type=std_logic lab=disable}
N 740 340 720 340 {lab=en}
C {lab_pin.sym} 720 340 0 0 {name=l68 sig_type=std_logic lab=en}
N 780 340 860 340 {lab=vdd}
C {lab_pin.sym} 860 340 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {minimum inverter,
no static current} 900 310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 520 0 0 {name=Menable_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 780 490 780 470 {lab=disable}
C {lab_pin.sym} 780 470 0 1 {name=l70 sig_type=std_logic lab=disable}
N 780 550 780 570 {lab=vss}
C {lab_pin.sym} 780 570 0 1 {name=l71 sig_type=std_logic lab=vss}
N 740 520 720 520 {lab=en}
C {lab_pin.sym} 720 520 0 0 {name=l72 sig_type=std_logic lab=en}
N 780 520 860 520 {lab=vss}
C {lab_pin.sym} 860 520 0 1 {name=l73 sig_type=std_logic lab=vss}
