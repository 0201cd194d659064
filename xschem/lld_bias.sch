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
N 60 -370 60 -350 {lab=vbn}
C {lab_pin.sym} 60 -350 0 1 {name=l7 sig_type=std_logic lab=vbn}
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
N 80 -250 80 -270 {lab=vbn}
C {lab_pin.sym} 80 -270 0 1 {name=l8 sig_type=std_logic lab=vbn}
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
N 40 -40 20 -40 {lab=vbn}
C {lab_pin.sym} 20 -40 0 0 {name=l14 sig_type=std_logic lab=vbn}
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
N 940 -40 920 -40 {lab=vbn}
C {lab_pin.sym} 920 -40 0 0 {name=l22 sig_type=std_logic lab=vbn}
N 980 -40 1060 -40 {lab=vss}
C {lab_pin.sym} 1060 -40 0 1 {name=l23 sig_type=std_logic lab=vss}
T {matches Mreference, sinks
100 uA from the DAC} 1100 -70 0 0 0.25 0.25 {}
T {decoupling} 1800 -520 0 0 0.5 0.5 {}
L 4 1800 -485 2300 -485 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -400 0 0 {name=Cvbn
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X}
N 1860 -430 1860 -450 {lab=vbn}
C {lab_pin.sym} 1860 -450 0 1 {name=l24 sig_type=std_logic lab=vbn}
N 1860 -370 1860 -350 {lab=vss}
C {lab_pin.sym} 1860 -350 0 1 {name=l25 sig_type=std_logic lab=vss}
T {2.4 pF on the tail gate line} 1920 -430 0 0 0.25 0.25 {}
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
