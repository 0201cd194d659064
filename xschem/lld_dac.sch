v {xschem version=3.4.7 file_version=1.2
*-------------------------------------------------------------------------------
* lld_dac.sch   5-bit VCSEL bias sink with soft start
*-------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -1420 0 0 0.5 0.5 {}
L 4 -400 -1385 -200 -1385 {}
C {iopin.sym} -300 -1300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -1260 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -1220 0 0 {name=p3 lab=isink}
C {iopin.sym} -300 -1180 0 0 {name=p4 lab=vbd}
C {ipin.sym} -300 -1340 0 0 {name=p10 lab=en}
C {ipin.sym} -300 -1140 0 0 {name=p5 lab=code4}
C {ipin.sym} -300 -1100 0 0 {name=p6 lab=code3}
C {ipin.sym} -300 -1060 0 0 {name=p7 lab=code2}
C {ipin.sym} -300 -1020 0 0 {name=p8 lab=code1}
C {ipin.sym} -300 -980 0 0 {name=p9 lab=code0}
T {PMOS turnaround} 0 -1420 0 0 0.5 0.5 {}
L 4 0 -1385 1500 -1385 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -1300 0 0 {name=Mpmos_diode
l=4u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 -1330 80 -1350 {lab=vdd}
C {lab_pin.sym} 80 -1350 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 80 -1270 80 -1250 {lab=pmos_drain}
C {lab_pin.sym} 80 -1250 0 1 {name=l11 sig_type=std_logic lab=pmos_drain}
N 40 -1300 20 -1300 {lab=pmos_gate}
C {lab_pin.sym} 20 -1300 0 0 {name=l12 sig_type=std_logic lab=pmos_gate}
N 80 -1300 160 -1300 {lab=vdd}
C {lab_pin.sym} 160 -1300 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {weak inversion, 4 um long,
fits 1.08 V slow and cold} 200 -1330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -1120 0 0 {name=Mpmos_diode_cascode
l=1u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 -1150 80 -1170 {lab=pmos_drain}
C {lab_pin.sym} 80 -1170 0 1 {name=l14 sig_type=std_logic lab=pmos_drain}
N 80 -1090 80 -1070 {lab=pmos_gate}
C {lab_pin.sym} 80 -1070 0 1 {name=l15 sig_type=std_logic lab=pmos_gate}
N 40 -1120 20 -1120 {lab=vbd}
C {lab_pin.sym} 20 -1120 0 0 {name=l16 sig_type=std_logic lab=vbd}
N 80 -1120 160 -1120 {lab=vdd}
C {lab_pin.sym} 160 -1120 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {holds both PMOS mirrors
at one drain voltage} 200 -1150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 60 -940 0 0 {name=Rpmos
w=1e-6
l=3e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=845.35
}
N 60 -970 60 -990 {lab=pmos_gate}
C {lab_pin.sym} 60 -990 0 1 {name=l18 sig_type=std_logic lab=pmos_gate}
N 60 -910 60 -890 {lab=vbd}
C {lab_pin.sym} 60 -890 0 1 {name=l19 sig_type=std_logic lab=vbd}
T {845 ohm, 85 mV keeps the
copy stack within 0.25 V} 120 -970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -1300 0 0 {name=Mpmos_copy
l=4u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 780 -1330 780 -1350 {lab=vdd}
C {lab_pin.sym} 780 -1350 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 780 -1270 780 -1250 {lab=copy_drain}
C {lab_pin.sym} 780 -1250 0 1 {name=l21 sig_type=std_logic lab=copy_drain}
N 740 -1300 720 -1300 {lab=pmos_gate}
C {lab_pin.sym} 720 -1300 0 0 {name=l22 sig_type=std_logic lab=pmos_gate}
N 780 -1300 860 -1300 {lab=vdd}
C {lab_pin.sym} 860 -1300 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {matches Mpmos_diode} 900 -1330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -1120 0 0 {name=Mpmos_copy_cascode
l=1u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 780 -1150 780 -1170 {lab=copy_drain}
C {lab_pin.sym} 780 -1170 0 1 {name=l24 sig_type=std_logic lab=copy_drain}
N 780 -1090 780 -1070 {lab=replica_top}
C {lab_pin.sym} 780 -1070 0 1 {name=l25 sig_type=std_logic lab=replica_top}
N 740 -1120 720 -1120 {lab=vbd}
C {lab_pin.sym} 720 -1120 0 0 {name=l26 sig_type=std_logic lab=vbd}
N 780 -1120 860 -1120 {lab=vdd}
C {lab_pin.sym} 860 -1120 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {matches Mpmos_diode_cascode} 900 -1150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 760 -940 0 0 {name=Cpmos_gate
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
N 760 -970 760 -990 {lab=vdd}
C {lab_pin.sym} 760 -990 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 760 -910 760 -890 {lab=pmos_gate}
C {lab_pin.sym} 760 -890 0 1 {name=l29 sig_type=std_logic lab=pmos_gate}
T {0.6 pF, decouples the
PMOS gate to vdd} 820 -970 0 0 0.25 0.25 {}
T {replica leg and level chain} 1600 -1420 0 0 0.5 0.5 {}
L 4 1600 -1385 3700 -1385 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -1300 0 0 {name=Mreplica_hv
l=0.6u
w=96.8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1680 -1330 1680 -1350 {lab=replica_top}
C {lab_pin.sym} 1680 -1350 0 1 {name=l30 sig_type=std_logic lab=replica_top}
N 1680 -1270 1680 -1250 {lab=replica_hv}
C {lab_pin.sym} 1680 -1250 0 1 {name=l31 sig_type=std_logic lab=replica_hv}
N 1640 -1300 1620 -1300 {lab=vdd}
C {lab_pin.sym} 1620 -1300 0 0 {name=l32 sig_type=std_logic lab=vdd}
N 1680 -1300 1760 -1300 {lab=vss}
C {lab_pin.sym} 1760 -1300 0 1 {name=l33 sig_type=std_logic lab=vss}
T {leg density, so its source
follows the leg hv sources} 1800 -1330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -1120 0 0 {name=Mreplica_cascode
l=1u
w=45u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1680 -1150 1680 -1170 {lab=replica_hv}
C {lab_pin.sym} 1680 -1170 0 1 {name=l34 sig_type=std_logic lab=replica_hv}
N 1680 -1090 1680 -1070 {lab=replica_mirror}
C {lab_pin.sym} 1680 -1070 0 1 {name=l35 sig_type=std_logic lab=replica_mirror}
N 1640 -1120 1620 -1120 {lab=cascode_gate}
C {lab_pin.sym} 1620 -1120 0 0 {name=l36 sig_type=std_logic lab=cascode_gate}
N 1680 -1120 1760 -1120 {lab=vss}
C {lab_pin.sym} 1760 -1120 0 1 {name=l37 sig_type=std_logic lab=vss}
T {15 fingers of 3u/1u,
leg density} 1800 -1150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -940 0 0 {name=Mreplica_mirror
l=2u
w=30u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1680 -970 1680 -990 {lab=replica_mirror}
C {lab_pin.sym} 1680 -990 0 1 {name=l38 sig_type=std_logic lab=replica_mirror}
N 1680 -910 1680 -890 {lab=replica_switch}
C {lab_pin.sym} 1680 -890 0 1 {name=l39 sig_type=std_logic lab=replica_switch}
N 1640 -940 1620 -940 {lab=mirror_gate}
C {lab_pin.sym} 1620 -940 0 0 {name=l40 sig_type=std_logic lab=mirror_gate}
N 1680 -940 1760 -940 {lab=vss}
C {lab_pin.sym} 1760 -940 0 1 {name=l41 sig_type=std_logic lab=vss}
T {15 fingers at 6.25 uA,
the legs copy it} 1800 -970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -760 0 0 {name=Mreplica_switch
l=0.13u
w=19.35u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1680 -790 1680 -810 {lab=replica_switch}
C {lab_pin.sym} 1680 -810 0 1 {name=l42 sig_type=std_logic lab=replica_switch}
N 1680 -730 1680 -710 {lab=vss}
C {lab_pin.sym} 1680 -710 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1640 -760 1620 -760 {lab=vdd}
C {lab_pin.sym} 1620 -760 0 0 {name=l44 sig_type=std_logic lab=vdd}
N 1680 -760 1760 -760 {lab=vss}
C {lab_pin.sym} 1760 -760 0 1 {name=l45 sig_type=std_logic lab=vss}
T {leg switch density, always on} 1800 -790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -1300 0 0 {name=Mlevel_shift
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2360 -1330 2360 -1350 {lab=replica_top}
C {lab_pin.sym} 2360 -1350 0 1 {name=l46 sig_type=std_logic lab=replica_top}
N 2360 -1270 2360 -1250 {lab=cascode_gate}
C {lab_pin.sym} 2360 -1250 0 1 {name=l47 sig_type=std_logic lab=cascode_gate}
N 2320 -1300 2300 -1300 {lab=level_hv}
C {lab_pin.sym} 2300 -1300 0 0 {name=l264 sig_type=std_logic lab=level_hv}
N 2360 -1300 2440 -1300 {lab=vdd}
C {lab_pin.sym} 2440 -1300 0 1 {name=l265 sig_type=std_logic lab=vdd}
T {one VSG above level_hv, so the
replica hv device keeps 0.3 V at ff} 2480 -1330 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2360 -1120 0 0 {name=Rchain_bottom
w=1e-6
l=2.76e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=7203.2
}
N 2360 -1150 2360 -1170 {lab=cascode_gate}
C {lab_pin.sym} 2360 -1170 0 1 {name=l48 sig_type=std_logic lab=cascode_gate}
N 2360 -1090 2360 -1070 {lab=mirror_gate}
C {lab_pin.sym} 2360 -1070 0 1 {name=l49 sig_type=std_logic lab=mirror_gate}
T {7.2 kohm, sets the mirror
drains near 0.13 V} 2420 -1150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 -940 0 0 {name=Mlevel_hv
l=0.6u
w=6.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2360 -970 2360 -990 {lab=vdd}
C {lab_pin.sym} 2360 -990 0 1 {name=l266 sig_type=std_logic lab=vdd}
N 2360 -910 2360 -890 {lab=level_hv}
C {lab_pin.sym} 2360 -890 0 1 {name=l267 sig_type=std_logic lab=level_hv}
N 2320 -940 2300 -940 {lab=vdd}
C {lab_pin.sym} 2300 -940 0 0 {name=l268 sig_type=std_logic lab=vdd}
N 2360 -940 2440 -940 {lab=vss}
C {lab_pin.sym} 2440 -940 0 1 {name=l269 sig_type=std_logic lab=vss}
T {gate at vdd like the legs, its
source follows the leg hv sources} 2480 -970 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2360 -760 0 0 {name=Rlevel
w=1e-6
l=0.000128
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=33152
}
N 2360 -790 2360 -810 {lab=level_hv}
C {lab_pin.sym} 2360 -810 0 1 {name=l270 sig_type=std_logic lab=level_hv}
N 2360 -730 2360 -710 {lab=vss}
C {lab_pin.sym} 2360 -710 0 1 {name=l271 sig_type=std_logic lab=vss}
T {33 kohm, 7 to 18 uA,
1 to 3 times the leg density} 2420 -790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -1300 0 0 {name=Msink_cascode
l=1u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3080 -1330 3080 -1350 {lab=mirror_gate}
C {lab_pin.sym} 3080 -1350 0 1 {name=l50 sig_type=std_logic lab=mirror_gate}
N 3080 -1270 3080 -1250 {lab=sink_mirror}
C {lab_pin.sym} 3080 -1250 0 1 {name=l51 sig_type=std_logic lab=sink_mirror}
N 3040 -1300 3020 -1300 {lab=cascode_gate}
C {lab_pin.sym} 3020 -1300 0 0 {name=l52 sig_type=std_logic lab=cascode_gate}
N 3080 -1300 3160 -1300 {lab=vss}
C {lab_pin.sym} 3160 -1300 0 1 {name=l53 sig_type=std_logic lab=vss}
T {one finger returns the
chain current, 6.25 uA} 3200 -1330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -1120 0 0 {name=Msink_mirror
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3080 -1150 3080 -1170 {lab=sink_mirror}
C {lab_pin.sym} 3080 -1170 0 1 {name=l54 sig_type=std_logic lab=sink_mirror}
N 3080 -1090 3080 -1070 {lab=sink_switch}
C {lab_pin.sym} 3080 -1070 0 1 {name=l55 sig_type=std_logic lab=sink_switch}
N 3040 -1120 3020 -1120 {lab=mirror_gate}
C {lab_pin.sym} 3020 -1120 0 0 {name=l56 sig_type=std_logic lab=mirror_gate}
N 3080 -1120 3160 -1120 {lab=vss}
C {lab_pin.sym} 3160 -1120 0 1 {name=l57 sig_type=std_logic lab=vss}
T {one mirror finger} 3200 -1150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -940 0 0 {name=Msink_switch
l=0.13u
w=1.29u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3080 -970 3080 -990 {lab=sink_switch}
C {lab_pin.sym} 3080 -990 0 1 {name=l58 sig_type=std_logic lab=sink_switch}
N 3080 -910 3080 -890 {lab=vss}
C {lab_pin.sym} 3080 -890 0 1 {name=l59 sig_type=std_logic lab=vss}
N 3040 -940 3020 -940 {lab=vdd}
C {lab_pin.sym} 3020 -940 0 0 {name=l60 sig_type=std_logic lab=vdd}
N 3080 -940 3160 -940 {lab=vss}
C {lab_pin.sym} 3160 -940 0 1 {name=l61 sig_type=std_logic lab=vss}
T {leg switch density} 3200 -970 0 0 0.25 0.25 {}
T {legs} 0 -620 0 0 0.5 0.5 {}
L 4 0 -585 4300 -585 {}
C {sg13g2_pr/cap_cmim.sym} 4460 -440 0 0 {name=Cbypass
model=cap_cmim
w=30e-6
l=30e-6
m=30
spiceprefix=X}
N 4460 -470 4460 -490 {lab=isink}
C {lab_pin.sym} 4460 -490 0 1 {name=l62 sig_type=std_logic lab=isink}
N 4460 -410 4460 -390 {lab=vss}
C {lab_pin.sym} 4460 -390 0 1 {name=l63 sig_type=std_logic lab=vss}
T {40.5 pF, puts the cathode
choke resonance at 25 MHz} 4520 -470 0 0 0.25 0.25 {}
T {2.0 mA base} 20 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -440 0 0 {name=Mhv_base
l=0.6u
w=2070u
ng=207
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 80 -470 80 -490 {lab=isink}
C {lab_pin.sym} 80 -490 0 1 {name=l64 sig_type=std_logic lab=isink}
N 80 -410 80 -390 {lab=base_hv}
C {lab_pin.sym} 80 -390 0 1 {name=l65 sig_type=std_logic lab=base_hv}
N 40 -440 20 -440 {lab=vdd}
C {lab_pin.sym} 20 -440 0 0 {name=l66 sig_type=std_logic lab=vdd}
N 80 -440 160 -440 {lab=vss}
C {lab_pin.sym} 160 -440 0 1 {name=l67 sig_type=std_logic lab=vss}
T {20 fingers a unit at the rated
0.6 um, source above 0.2 V cold} 200 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -260 0 0 {name=Mcascode_base
l=1u
w=960u
ng=320
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -290 80 -310 {lab=base_hv}
C {lab_pin.sym} 80 -310 0 1 {name=l68 sig_type=std_logic lab=base_hv}
N 80 -230 80 -210 {lab=base_mirror}
C {lab_pin.sym} 80 -210 0 1 {name=l69 sig_type=std_logic lab=base_mirror}
N 40 -260 20 -260 {lab=cascode_gate}
C {lab_pin.sym} 20 -260 0 0 {name=l70 sig_type=std_logic lab=cascode_gate}
N 80 -260 160 -260 {lab=vss}
C {lab_pin.sym} 160 -260 0 1 {name=l71 sig_type=std_logic lab=vss}
T {3u/1u fingers, saturated
at 1.08 V slow} 200 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -80 0 0 {name=Mmirror_base
l=2u
w=640u
ng=320
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -110 80 -130 {lab=base_mirror}
C {lab_pin.sym} 80 -130 0 1 {name=l72 sig_type=std_logic lab=base_mirror}
N 80 -50 80 -30 {lab=base_switch}
C {lab_pin.sym} 80 -30 0 1 {name=l73 sig_type=std_logic lab=base_switch}
N 40 -80 20 -80 {lab=mirror_gate}
C {lab_pin.sym} 20 -80 0 0 {name=l74 sig_type=std_logic lab=mirror_gate}
N 80 -80 160 -80 {lab=vss}
C {lab_pin.sym} 160 -80 0 1 {name=l75 sig_type=std_logic lab=vss}
T {320 fingers of 2u/2u} 200 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 100 0 0 {name=Mswitch_base
l=0.13u
w=412.9u
ng=42
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 70 80 50 {lab=base_switch}
C {lab_pin.sym} 80 50 0 1 {name=l76 sig_type=std_logic lab=base_switch}
N 80 130 80 150 {lab=vss}
C {lab_pin.sym} 80 150 0 1 {name=l77 sig_type=std_logic lab=vss}
N 40 100 20 100 {lab=base_gate}
C {lab_pin.sym} 20 100 0 0 {name=l78 sig_type=std_logic lab=base_gate}
N 80 100 160 100 {lab=vss}
C {lab_pin.sym} 160 100 0 1 {name=l79 sig_type=std_logic lab=vss}
T {4 mV drop at full current} 200 70 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 80 300 0 0 {name=Rsoft_base
w=5e-07
l=0.00096
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=4.9342e+05
}
N 80 270 80 250 {lab=vdd}
C {lab_pin.sym} 80 250 0 1 {name=l80 sig_type=std_logic lab=vdd}
N 80 330 80 350 {lab=base_gate}
C {lab_pin.sym} 80 350 0 1 {name=l81 sig_type=std_logic lab=base_gate}
T {500 kohm, soft start} 140 270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 80 480 0 0 {name=Csoft_base
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
N 80 450 80 430 {lab=base_gate}
C {lab_pin.sym} 80 430 0 1 {name=l82 sig_type=std_logic lab=base_gate}
N 80 510 80 530 {lab=vss}
C {lab_pin.sym} 80 530 0 1 {name=l83 sig_type=std_logic lab=vss}
T {4 pF, 2 us with Rsoft} 140 450 0 0 0.25 0.25 {}
T {1 unit of 193.75 uA} 740 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -440 0 0 {name=Mhv_bit0
l=0.6u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 800 -470 800 -490 {lab=isink}
C {lab_pin.sym} 800 -490 0 1 {name=l84 sig_type=std_logic lab=isink}
N 800 -410 800 -390 {lab=bit0_hv}
C {lab_pin.sym} 800 -390 0 1 {name=l85 sig_type=std_logic lab=bit0_hv}
N 760 -440 740 -440 {lab=vdd}
C {lab_pin.sym} 740 -440 0 0 {name=l86 sig_type=std_logic lab=vdd}
N 800 -440 880 -440 {lab=vss}
C {lab_pin.sym} 880 -440 0 1 {name=l87 sig_type=std_logic lab=vss}
T {20 fingers a unit at the rated
0.6 um, source above 0.2 V cold} 920 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -260 0 0 {name=Mcascode_bit0
l=1u
w=93u
ng=31
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 -290 800 -310 {lab=bit0_hv}
C {lab_pin.sym} 800 -310 0 1 {name=l88 sig_type=std_logic lab=bit0_hv}
N 800 -230 800 -210 {lab=bit0_mirror}
C {lab_pin.sym} 800 -210 0 1 {name=l89 sig_type=std_logic lab=bit0_mirror}
N 760 -260 740 -260 {lab=cascode_gate}
C {lab_pin.sym} 740 -260 0 0 {name=l90 sig_type=std_logic lab=cascode_gate}
N 800 -260 880 -260 {lab=vss}
C {lab_pin.sym} 880 -260 0 1 {name=l91 sig_type=std_logic lab=vss}
T {3u/1u fingers, saturated
at 1.08 V slow} 920 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -80 0 0 {name=Mmirror_bit0
l=2u
w=62u
ng=31
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 -110 800 -130 {lab=bit0_mirror}
C {lab_pin.sym} 800 -130 0 1 {name=l92 sig_type=std_logic lab=bit0_mirror}
N 800 -50 800 -30 {lab=bit0_switch}
C {lab_pin.sym} 800 -30 0 1 {name=l93 sig_type=std_logic lab=bit0_switch}
N 760 -80 740 -80 {lab=mirror_gate}
C {lab_pin.sym} 740 -80 0 0 {name=l94 sig_type=std_logic lab=mirror_gate}
N 800 -80 880 -80 {lab=vss}
C {lab_pin.sym} 880 -80 0 1 {name=l95 sig_type=std_logic lab=vss}
T {31 fingers of 2u/2u} 920 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=Mswitch_bit0
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 70 800 50 {lab=bit0_switch}
C {lab_pin.sym} 800 50 0 1 {name=l96 sig_type=std_logic lab=bit0_switch}
N 800 130 800 150 {lab=vss}
C {lab_pin.sym} 800 150 0 1 {name=l97 sig_type=std_logic lab=vss}
N 760 100 740 100 {lab=bit0_gate}
C {lab_pin.sym} 740 100 0 0 {name=l98 sig_type=std_logic lab=bit0_gate}
N 800 100 880 100 {lab=vss}
C {lab_pin.sym} 880 100 0 1 {name=l99 sig_type=std_logic lab=vss}
T {4 mV drop at full current} 920 70 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rsoft_bit0
w=5e-07
l=0.00096
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=4.9342e+05
}
N 800 270 800 250 {lab=bit0_drive}
C {lab_pin.sym} 800 250 0 1 {name=l100 sig_type=std_logic lab=bit0_drive}
N 800 330 800 350 {lab=bit0_gate}
C {lab_pin.sym} 800 350 0 1 {name=l101 sig_type=std_logic lab=bit0_gate}
T {500 kohm, soft start} 860 270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 480 0 0 {name=Csoft_bit0
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
N 800 450 800 430 {lab=bit0_gate}
C {lab_pin.sym} 800 430 0 1 {name=l102 sig_type=std_logic lab=bit0_gate}
N 800 510 800 530 {lab=vss}
C {lab_pin.sym} 800 530 0 1 {name=l103 sig_type=std_logic lab=vss}
T {4 pF, 2 us with Rsoft} 860 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 680 0 0 {name=Minput_p_bit0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 650 800 630 {lab=vdd}
C {lab_pin.sym} 800 630 0 1 {name=l104 sig_type=std_logic lab=vdd}
N 800 710 800 730 {lab=bit0_inverted}
C {lab_pin.sym} 800 730 0 1 {name=l105 sig_type=std_logic lab=bit0_inverted}
N 760 680 740 680 {lab=code0}
C {lab_pin.sym} 740 680 0 0 {name=l106 sig_type=std_logic lab=code0}
N 800 680 880 680 {lab=vdd}
C {lab_pin.sym} 880 680 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {minimum inverter,
no static current} 920 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 860 0 0 {name=Minput_n_bit0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 830 800 810 {lab=bit0_inverted}
C {lab_pin.sym} 800 810 0 1 {name=l108 sig_type=std_logic lab=bit0_inverted}
N 800 890 800 910 {lab=vss}
C {lab_pin.sym} 800 910 0 1 {name=l109 sig_type=std_logic lab=vss}
N 760 860 740 860 {lab=code0}
C {lab_pin.sym} 740 860 0 0 {name=l110 sig_type=std_logic lab=code0}
N 800 860 880 860 {lab=vss}
C {lab_pin.sym} 880 860 0 1 {name=l111 sig_type=std_logic lab=vss}
T {minimum inverter} 920 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1040 0 0 {name=Mdrive_p_bit0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 1010 800 990 {lab=vdd}
C {lab_pin.sym} 800 990 0 1 {name=l112 sig_type=std_logic lab=vdd}
N 800 1070 800 1090 {lab=bit0_drive}
C {lab_pin.sym} 800 1090 0 1 {name=l113 sig_type=std_logic lab=bit0_drive}
N 760 1040 740 1040 {lab=bit0_inverted}
C {lab_pin.sym} 740 1040 0 0 {name=l114 sig_type=std_logic lab=bit0_inverted}
N 800 1040 880 1040 {lab=vdd}
C {lab_pin.sym} 880 1040 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {drives Rsoft to vdd} 920 1010 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1220 0 0 {name=Mdrive_n_bit0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 1190 800 1170 {lab=bit0_drive}
C {lab_pin.sym} 800 1170 0 1 {name=l116 sig_type=std_logic lab=bit0_drive}
N 800 1250 800 1270 {lab=vss}
C {lab_pin.sym} 800 1270 0 1 {name=l117 sig_type=std_logic lab=vss}
N 760 1220 740 1220 {lab=bit0_inverted}
C {lab_pin.sym} 740 1220 0 0 {name=l118 sig_type=std_logic lab=bit0_inverted}
N 800 1220 880 1220 {lab=vss}
C {lab_pin.sym} 880 1220 0 1 {name=l119 sig_type=std_logic lab=vss}
T {drives Rsoft to vss} 920 1190 0 0 0.25 0.25 {}
T {2 units of 193.75 uA} 1460 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -440 0 0 {name=Mhv_bit1
l=0.6u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1520 -470 1520 -490 {lab=isink}
C {lab_pin.sym} 1520 -490 0 1 {name=l120 sig_type=std_logic lab=isink}
N 1520 -410 1520 -390 {lab=bit1_hv}
C {lab_pin.sym} 1520 -390 0 1 {name=l121 sig_type=std_logic lab=bit1_hv}
N 1480 -440 1460 -440 {lab=vdd}
C {lab_pin.sym} 1460 -440 0 0 {name=l122 sig_type=std_logic lab=vdd}
N 1520 -440 1600 -440 {lab=vss}
C {lab_pin.sym} 1600 -440 0 1 {name=l123 sig_type=std_logic lab=vss}
T {20 fingers a unit at the rated
0.6 um, source above 0.2 V cold} 1640 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -260 0 0 {name=Mcascode_bit1
l=1u
w=186u
ng=62
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 -290 1520 -310 {lab=bit1_hv}
C {lab_pin.sym} 1520 -310 0 1 {name=l124 sig_type=std_logic lab=bit1_hv}
N 1520 -230 1520 -210 {lab=bit1_mirror}
C {lab_pin.sym} 1520 -210 0 1 {name=l125 sig_type=std_logic lab=bit1_mirror}
N 1480 -260 1460 -260 {lab=cascode_gate}
C {lab_pin.sym} 1460 -260 0 0 {name=l126 sig_type=std_logic lab=cascode_gate}
N 1520 -260 1600 -260 {lab=vss}
C {lab_pin.sym} 1600 -260 0 1 {name=l127 sig_type=std_logic lab=vss}
T {3u/1u fingers, saturated
at 1.08 V slow} 1640 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -80 0 0 {name=Mmirror_bit1
l=2u
w=124u
ng=62
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 -110 1520 -130 {lab=bit1_mirror}
C {lab_pin.sym} 1520 -130 0 1 {name=l128 sig_type=std_logic lab=bit1_mirror}
N 1520 -50 1520 -30 {lab=bit1_switch}
C {lab_pin.sym} 1520 -30 0 1 {name=l129 sig_type=std_logic lab=bit1_switch}
N 1480 -80 1460 -80 {lab=mirror_gate}
C {lab_pin.sym} 1460 -80 0 0 {name=l130 sig_type=std_logic lab=mirror_gate}
N 1520 -80 1600 -80 {lab=vss}
C {lab_pin.sym} 1600 -80 0 1 {name=l131 sig_type=std_logic lab=vss}
T {62 fingers of 2u/2u} 1640 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=Mswitch_bit1
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 70 1520 50 {lab=bit1_switch}
C {lab_pin.sym} 1520 50 0 1 {name=l132 sig_type=std_logic lab=bit1_switch}
N 1520 130 1520 150 {lab=vss}
C {lab_pin.sym} 1520 150 0 1 {name=l133 sig_type=std_logic lab=vss}
N 1480 100 1460 100 {lab=bit1_gate}
C {lab_pin.sym} 1460 100 0 0 {name=l134 sig_type=std_logic lab=bit1_gate}
N 1520 100 1600 100 {lab=vss}
C {lab_pin.sym} 1600 100 0 1 {name=l135 sig_type=std_logic lab=vss}
T {4 mV drop at full current} 1640 70 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1520 300 0 0 {name=Rsoft_bit1
w=5e-07
l=0.00096
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=4.9342e+05
}
N 1520 270 1520 250 {lab=bit1_drive}
C {lab_pin.sym} 1520 250 0 1 {name=l136 sig_type=std_logic lab=bit1_drive}
N 1520 330 1520 350 {lab=bit1_gate}
C {lab_pin.sym} 1520 350 0 1 {name=l137 sig_type=std_logic lab=bit1_gate}
T {500 kohm, soft start} 1580 270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1520 480 0 0 {name=Csoft_bit1
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
N 1520 450 1520 430 {lab=bit1_gate}
C {lab_pin.sym} 1520 430 0 1 {name=l138 sig_type=std_logic lab=bit1_gate}
N 1520 510 1520 530 {lab=vss}
C {lab_pin.sym} 1520 530 0 1 {name=l139 sig_type=std_logic lab=vss}
T {4 pF, 2 us with Rsoft} 1580 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 680 0 0 {name=Minput_p_bit1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 650 1520 630 {lab=vdd}
C {lab_pin.sym} 1520 630 0 1 {name=l140 sig_type=std_logic lab=vdd}
N 1520 710 1520 730 {lab=bit1_inverted}
C {lab_pin.sym} 1520 730 0 1 {name=l141 sig_type=std_logic lab=bit1_inverted}
N 1480 680 1460 680 {lab=code1}
C {lab_pin.sym} 1460 680 0 0 {name=l142 sig_type=std_logic lab=code1}
N 1520 680 1600 680 {lab=vdd}
C {lab_pin.sym} 1600 680 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {minimum inverter,
no static current} 1640 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 860 0 0 {name=Minput_n_bit1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 830 1520 810 {lab=bit1_inverted}
C {lab_pin.sym} 1520 810 0 1 {name=l144 sig_type=std_logic lab=bit1_inverted}
N 1520 890 1520 910 {lab=vss}
C {lab_pin.sym} 1520 910 0 1 {name=l145 sig_type=std_logic lab=vss}
N 1480 860 1460 860 {lab=code1}
C {lab_pin.sym} 1460 860 0 0 {name=l146 sig_type=std_logic lab=code1}
N 1520 860 1600 860 {lab=vss}
C {lab_pin.sym} 1600 860 0 1 {name=l147 sig_type=std_logic lab=vss}
T {minimum inverter} 1640 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=Mdrive_p_bit1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 1010 1520 990 {lab=vdd}
C {lab_pin.sym} 1520 990 0 1 {name=l148 sig_type=std_logic lab=vdd}
N 1520 1070 1520 1090 {lab=bit1_drive}
C {lab_pin.sym} 1520 1090 0 1 {name=l149 sig_type=std_logic lab=bit1_drive}
N 1480 1040 1460 1040 {lab=bit1_inverted}
C {lab_pin.sym} 1460 1040 0 0 {name=l150 sig_type=std_logic lab=bit1_inverted}
N 1520 1040 1600 1040 {lab=vdd}
C {lab_pin.sym} 1600 1040 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {drives Rsoft to vdd} 1640 1010 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1220 0 0 {name=Mdrive_n_bit1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 1190 1520 1170 {lab=bit1_drive}
C {lab_pin.sym} 1520 1170 0 1 {name=l152 sig_type=std_logic lab=bit1_drive}
N 1520 1250 1520 1270 {lab=vss}
C {lab_pin.sym} 1520 1270 0 1 {name=l153 sig_type=std_logic lab=vss}
N 1480 1220 1460 1220 {lab=bit1_inverted}
C {lab_pin.sym} 1460 1220 0 0 {name=l154 sig_type=std_logic lab=bit1_inverted}
N 1520 1220 1600 1220 {lab=vss}
C {lab_pin.sym} 1600 1220 0 1 {name=l155 sig_type=std_logic lab=vss}
T {drives Rsoft to vss} 1640 1190 0 0 0.25 0.25 {}
T {4 units of 193.75 uA} 2180 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -440 0 0 {name=Mhv_bit2
l=0.6u
w=800u
ng=80
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2240 -470 2240 -490 {lab=isink}
C {lab_pin.sym} 2240 -490 0 1 {name=l156 sig_type=std_logic lab=isink}
N 2240 -410 2240 -390 {lab=bit2_hv}
C {lab_pin.sym} 2240 -390 0 1 {name=l157 sig_type=std_logic lab=bit2_hv}
N 2200 -440 2180 -440 {lab=vdd}
C {lab_pin.sym} 2180 -440 0 0 {name=l158 sig_type=std_logic lab=vdd}
N 2240 -440 2320 -440 {lab=vss}
C {lab_pin.sym} 2320 -440 0 1 {name=l159 sig_type=std_logic lab=vss}
T {20 fingers a unit at the rated
0.6 um, source above 0.2 V cold} 2360 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -260 0 0 {name=Mcascode_bit2
l=1u
w=372u
ng=124
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2240 -290 2240 -310 {lab=bit2_hv}
C {lab_pin.sym} 2240 -310 0 1 {name=l160 sig_type=std_logic lab=bit2_hv}
N 2240 -230 2240 -210 {lab=bit2_mirror}
C {lab_pin.sym} 2240 -210 0 1 {name=l161 sig_type=std_logic lab=bit2_mirror}
N 2200 -260 2180 -260 {lab=cascode_gate}
C {lab_pin.sym} 2180 -260 0 0 {name=l162 sig_type=std_logic lab=cascode_gate}
N 2240 -260 2320 -260 {lab=vss}
C {lab_pin.sym} 2320 -260 0 1 {name=l163 sig_type=std_logic lab=vss}
T {3u/1u fingers, saturated
at 1.08 V slow} 2360 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -80 0 0 {name=Mmirror_bit2
l=2u
w=248u
ng=124
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2240 -110 2240 -130 {lab=bit2_mirror}
C {lab_pin.sym} 2240 -130 0 1 {name=l164 sig_type=std_logic lab=bit2_mirror}
N 2240 -50 2240 -30 {lab=bit2_switch}
C {lab_pin.sym} 2240 -30 0 1 {name=l165 sig_type=std_logic lab=bit2_switch}
N 2200 -80 2180 -80 {lab=mirror_gate}
C {lab_pin.sym} 2180 -80 0 0 {name=l166 sig_type=std_logic lab=mirror_gate}
N 2240 -80 2320 -80 {lab=vss}
C {lab_pin.sym} 2320 -80 0 1 {name=l167 sig_type=std_logic lab=vss}
T {124 fingers of 2u/2u} 2360 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 100 0 0 {name=Mswitch_bit2
l=0.13u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2240 70 2240 50 {lab=bit2_switch}
C {lab_pin.sym} 2240 50 0 1 {name=l168 sig_type=std_logic lab=bit2_switch}
N 2240 130 2240 150 {lab=vss}
C {lab_pin.sym} 2240 150 0 1 {name=l169 sig_type=std_logic lab=vss}
N 2200 100 2180 100 {lab=bit2_gate}
C {lab_pin.sym} 2180 100 0 0 {name=l170 sig_type=std_logic lab=bit2_gate}
N 2240 100 2320 100 {lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l171 sig_type=std_logic lab=vss}
T {4 mV drop at full current} 2360 70 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2240 300 0 0 {name=Rsoft_bit2
w=5e-07
l=0.00096
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=4.9342e+05
}
N 2240 270 2240 250 {lab=bit2_drive}
C {lab_pin.sym} 2240 250 0 1 {name=l172 sig_type=std_logic lab=bit2_drive}
N 2240 330 2240 350 {lab=bit2_gate}
C {lab_pin.sym} 2240 350 0 1 {name=l173 sig_type=std_logic lab=bit2_gate}
T {500 kohm, soft start} 2300 270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2240 480 0 0 {name=Csoft_bit2
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
N 2240 450 2240 430 {lab=bit2_gate}
C {lab_pin.sym} 2240 430 0 1 {name=l174 sig_type=std_logic lab=bit2_gate}
N 2240 510 2240 530 {lab=vss}
C {lab_pin.sym} 2240 530 0 1 {name=l175 sig_type=std_logic lab=vss}
T {4 pF, 2 us with Rsoft} 2300 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 680 0 0 {name=Minput_p_bit2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2240 650 2240 630 {lab=vdd}
C {lab_pin.sym} 2240 630 0 1 {name=l176 sig_type=std_logic lab=vdd}
N 2240 710 2240 730 {lab=bit2_inverted}
C {lab_pin.sym} 2240 730 0 1 {name=l177 sig_type=std_logic lab=bit2_inverted}
N 2200 680 2180 680 {lab=code2}
C {lab_pin.sym} 2180 680 0 0 {name=l178 sig_type=std_logic lab=code2}
N 2240 680 2320 680 {lab=vdd}
C {lab_pin.sym} 2320 680 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {minimum inverter,
no static current} 2360 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 860 0 0 {name=Minput_n_bit2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2240 830 2240 810 {lab=bit2_inverted}
C {lab_pin.sym} 2240 810 0 1 {name=l180 sig_type=std_logic lab=bit2_inverted}
N 2240 890 2240 910 {lab=vss}
C {lab_pin.sym} 2240 910 0 1 {name=l181 sig_type=std_logic lab=vss}
N 2200 860 2180 860 {lab=code2}
C {lab_pin.sym} 2180 860 0 0 {name=l182 sig_type=std_logic lab=code2}
N 2240 860 2320 860 {lab=vss}
C {lab_pin.sym} 2320 860 0 1 {name=l183 sig_type=std_logic lab=vss}
T {minimum inverter} 2360 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1040 0 0 {name=Mdrive_p_bit2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2240 1010 2240 990 {lab=vdd}
C {lab_pin.sym} 2240 990 0 1 {name=l184 sig_type=std_logic lab=vdd}
N 2240 1070 2240 1090 {lab=bit2_drive}
C {lab_pin.sym} 2240 1090 0 1 {name=l185 sig_type=std_logic lab=bit2_drive}
N 2200 1040 2180 1040 {lab=bit2_inverted}
C {lab_pin.sym} 2180 1040 0 0 {name=l186 sig_type=std_logic lab=bit2_inverted}
N 2240 1040 2320 1040 {lab=vdd}
C {lab_pin.sym} 2320 1040 0 1 {name=l187 sig_type=std_logic lab=vdd}
T {drives Rsoft to vdd} 2360 1010 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 1220 0 0 {name=Mdrive_n_bit2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2240 1190 2240 1170 {lab=bit2_drive}
C {lab_pin.sym} 2240 1170 0 1 {name=l188 sig_type=std_logic lab=bit2_drive}
N 2240 1250 2240 1270 {lab=vss}
C {lab_pin.sym} 2240 1270 0 1 {name=l189 sig_type=std_logic lab=vss}
N 2200 1220 2180 1220 {lab=bit2_inverted}
C {lab_pin.sym} 2180 1220 0 0 {name=l190 sig_type=std_logic lab=bit2_inverted}
N 2240 1220 2320 1220 {lab=vss}
C {lab_pin.sym} 2320 1220 0 1 {name=l191 sig_type=std_logic lab=vss}
T {drives Rsoft to vss} 2360 1190 0 0 0.25 0.25 {}
T {8 units of 193.75 uA} 2900 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 -440 0 0 {name=Mhv_bit3
l=0.6u
w=1600u
ng=160
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2960 -470 2960 -490 {lab=isink}
C {lab_pin.sym} 2960 -490 0 1 {name=l192 sig_type=std_logic lab=isink}
N 2960 -410 2960 -390 {lab=bit3_hv}
C {lab_pin.sym} 2960 -390 0 1 {name=l193 sig_type=std_logic lab=bit3_hv}
N 2920 -440 2900 -440 {lab=vdd}
C {lab_pin.sym} 2900 -440 0 0 {name=l194 sig_type=std_logic lab=vdd}
N 2960 -440 3040 -440 {lab=vss}
C {lab_pin.sym} 3040 -440 0 1 {name=l195 sig_type=std_logic lab=vss}
T {20 fingers a unit at the rated
0.6 um, source above 0.2 V cold} 3080 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -260 0 0 {name=Mcascode_bit3
l=1u
w=744u
ng=248
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2960 -290 2960 -310 {lab=bit3_hv}
C {lab_pin.sym} 2960 -310 0 1 {name=l196 sig_type=std_logic lab=bit3_hv}
N 2960 -230 2960 -210 {lab=bit3_mirror}
C {lab_pin.sym} 2960 -210 0 1 {name=l197 sig_type=std_logic lab=bit3_mirror}
N 2920 -260 2900 -260 {lab=cascode_gate}
C {lab_pin.sym} 2900 -260 0 0 {name=l198 sig_type=std_logic lab=cascode_gate}
N 2960 -260 3040 -260 {lab=vss}
C {lab_pin.sym} 3040 -260 0 1 {name=l199 sig_type=std_logic lab=vss}
T {3u/1u fingers, saturated
at 1.08 V slow} 3080 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -80 0 0 {name=Mmirror_bit3
l=2u
w=496u
ng=248
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2960 -110 2960 -130 {lab=bit3_mirror}
C {lab_pin.sym} 2960 -130 0 1 {name=l200 sig_type=std_logic lab=bit3_mirror}
N 2960 -50 2960 -30 {lab=bit3_switch}
C {lab_pin.sym} 2960 -30 0 1 {name=l201 sig_type=std_logic lab=bit3_switch}
N 2920 -80 2900 -80 {lab=mirror_gate}
C {lab_pin.sym} 2900 -80 0 0 {name=l202 sig_type=std_logic lab=mirror_gate}
N 2960 -80 3040 -80 {lab=vss}
C {lab_pin.sym} 3040 -80 0 1 {name=l203 sig_type=std_logic lab=vss}
T {248 fingers of 2u/2u} 3080 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 100 0 0 {name=Mswitch_bit3
l=0.13u
w=320u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2960 70 2960 50 {lab=bit3_switch}
C {lab_pin.sym} 2960 50 0 1 {name=l204 sig_type=std_logic lab=bit3_switch}
N 2960 130 2960 150 {lab=vss}
C {lab_pin.sym} 2960 150 0 1 {name=l205 sig_type=std_logic lab=vss}
N 2920 100 2900 100 {lab=bit3_gate}
C {lab_pin.sym} 2900 100 0 0 {name=l206 sig_type=std_logic lab=bit3_gate}
N 2960 100 3040 100 {lab=vss}
C {lab_pin.sym} 3040 100 0 1 {name=l207 sig_type=std_logic lab=vss}
T {4 mV drop at full current} 3080 70 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2960 300 0 0 {name=Rsoft_bit3
w=5e-07
l=0.00096
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=4.9342e+05
}
N 2960 270 2960 250 {lab=bit3_drive}
C {lab_pin.sym} 2960 250 0 1 {name=l208 sig_type=std_logic lab=bit3_drive}
N 2960 330 2960 350 {lab=bit3_gate}
C {lab_pin.sym} 2960 350 0 1 {name=l209 sig_type=std_logic lab=bit3_gate}
T {500 kohm, soft start} 3020 270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2960 480 0 0 {name=Csoft_bit3
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
N 2960 450 2960 430 {lab=bit3_gate}
C {lab_pin.sym} 2960 430 0 1 {name=l210 sig_type=std_logic lab=bit3_gate}
N 2960 510 2960 530 {lab=vss}
C {lab_pin.sym} 2960 530 0 1 {name=l211 sig_type=std_logic lab=vss}
T {4 pF, 2 us with Rsoft} 3020 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 680 0 0 {name=Minput_p_bit3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2960 650 2960 630 {lab=vdd}
C {lab_pin.sym} 2960 630 0 1 {name=l212 sig_type=std_logic lab=vdd}
N 2960 710 2960 730 {lab=bit3_inverted}
C {lab_pin.sym} 2960 730 0 1 {name=l213 sig_type=std_logic lab=bit3_inverted}
N 2920 680 2900 680 {lab=code3}
C {lab_pin.sym} 2900 680 0 0 {name=l214 sig_type=std_logic lab=code3}
N 2960 680 3040 680 {lab=vdd}
C {lab_pin.sym} 3040 680 0 1 {name=l215 sig_type=std_logic lab=vdd}
T {minimum inverter,
no static current} 3080 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 860 0 0 {name=Minput_n_bit3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2960 830 2960 810 {lab=bit3_inverted}
C {lab_pin.sym} 2960 810 0 1 {name=l216 sig_type=std_logic lab=bit3_inverted}
N 2960 890 2960 910 {lab=vss}
C {lab_pin.sym} 2960 910 0 1 {name=l217 sig_type=std_logic lab=vss}
N 2920 860 2900 860 {lab=code3}
C {lab_pin.sym} 2900 860 0 0 {name=l218 sig_type=std_logic lab=code3}
N 2960 860 3040 860 {lab=vss}
C {lab_pin.sym} 3040 860 0 1 {name=l219 sig_type=std_logic lab=vss}
T {minimum inverter} 3080 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1040 0 0 {name=Mdrive_p_bit3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2960 1010 2960 990 {lab=vdd}
C {lab_pin.sym} 2960 990 0 1 {name=l220 sig_type=std_logic lab=vdd}
N 2960 1070 2960 1090 {lab=bit3_drive}
C {lab_pin.sym} 2960 1090 0 1 {name=l221 sig_type=std_logic lab=bit3_drive}
N 2920 1040 2900 1040 {lab=bit3_inverted}
C {lab_pin.sym} 2900 1040 0 0 {name=l222 sig_type=std_logic lab=bit3_inverted}
N 2960 1040 3040 1040 {lab=vdd}
C {lab_pin.sym} 3040 1040 0 1 {name=l223 sig_type=std_logic lab=vdd}
T {drives Rsoft to vdd} 3080 1010 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1220 0 0 {name=Mdrive_n_bit3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2960 1190 2960 1170 {lab=bit3_drive}
C {lab_pin.sym} 2960 1170 0 1 {name=l224 sig_type=std_logic lab=bit3_drive}
N 2960 1250 2960 1270 {lab=vss}
C {lab_pin.sym} 2960 1270 0 1 {name=l225 sig_type=std_logic lab=vss}
N 2920 1220 2900 1220 {lab=bit3_inverted}
C {lab_pin.sym} 2900 1220 0 0 {name=l226 sig_type=std_logic lab=bit3_inverted}
N 2960 1220 3040 1220 {lab=vss}
C {lab_pin.sym} 3040 1220 0 1 {name=l227 sig_type=std_logic lab=vss}
T {drives Rsoft to vss} 3080 1190 0 0 0.25 0.25 {}
T {16 units of 193.75 uA} 3620 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3660 -440 0 0 {name=Mhv_bit4
l=0.6u
w=3200u
ng=320
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3680 -470 3680 -490 {lab=isink}
C {lab_pin.sym} 3680 -490 0 1 {name=l228 sig_type=std_logic lab=isink}
N 3680 -410 3680 -390 {lab=bit4_hv}
C {lab_pin.sym} 3680 -390 0 1 {name=l229 sig_type=std_logic lab=bit4_hv}
N 3640 -440 3620 -440 {lab=vdd}
C {lab_pin.sym} 3620 -440 0 0 {name=l230 sig_type=std_logic lab=vdd}
N 3680 -440 3760 -440 {lab=vss}
C {lab_pin.sym} 3760 -440 0 1 {name=l231 sig_type=std_logic lab=vss}
T {20 fingers a unit at the rated
0.6 um, source above 0.2 V cold} 3800 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 -260 0 0 {name=Mcascode_bit4
l=1u
w=1488u
ng=496
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3680 -290 3680 -310 {lab=bit4_hv}
C {lab_pin.sym} 3680 -310 0 1 {name=l232 sig_type=std_logic lab=bit4_hv}
N 3680 -230 3680 -210 {lab=bit4_mirror}
C {lab_pin.sym} 3680 -210 0 1 {name=l233 sig_type=std_logic lab=bit4_mirror}
N 3640 -260 3620 -260 {lab=cascode_gate}
C {lab_pin.sym} 3620 -260 0 0 {name=l234 sig_type=std_logic lab=cascode_gate}
N 3680 -260 3760 -260 {lab=vss}
C {lab_pin.sym} 3760 -260 0 1 {name=l235 sig_type=std_logic lab=vss}
T {3u/1u fingers, saturated
at 1.08 V slow} 3800 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 -80 0 0 {name=Mmirror_bit4
l=2u
w=992u
ng=496
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3680 -110 3680 -130 {lab=bit4_mirror}
C {lab_pin.sym} 3680 -130 0 1 {name=l236 sig_type=std_logic lab=bit4_mirror}
N 3680 -50 3680 -30 {lab=bit4_switch}
C {lab_pin.sym} 3680 -30 0 1 {name=l237 sig_type=std_logic lab=bit4_switch}
N 3640 -80 3620 -80 {lab=mirror_gate}
C {lab_pin.sym} 3620 -80 0 0 {name=l238 sig_type=std_logic lab=mirror_gate}
N 3680 -80 3760 -80 {lab=vss}
C {lab_pin.sym} 3760 -80 0 1 {name=l239 sig_type=std_logic lab=vss}
T {496 fingers of 2u/2u} 3800 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 100 0 0 {name=Mswitch_bit4
l=0.13u
w=640u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3680 70 3680 50 {lab=bit4_switch}
C {lab_pin.sym} 3680 50 0 1 {name=l240 sig_type=std_logic lab=bit4_switch}
N 3680 130 3680 150 {lab=vss}
C {lab_pin.sym} 3680 150 0 1 {name=l241 sig_type=std_logic lab=vss}
N 3640 100 3620 100 {lab=bit4_gate}
C {lab_pin.sym} 3620 100 0 0 {name=l242 sig_type=std_logic lab=bit4_gate}
N 3680 100 3760 100 {lab=vss}
C {lab_pin.sym} 3760 100 0 1 {name=l243 sig_type=std_logic lab=vss}
T {4 mV drop at full current} 3800 70 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3680 300 0 0 {name=Rsoft_bit4
w=5e-07
l=0.00096
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=4.9342e+05
}
N 3680 270 3680 250 {lab=bit4_drive}
C {lab_pin.sym} 3680 250 0 1 {name=l244 sig_type=std_logic lab=bit4_drive}
N 3680 330 3680 350 {lab=bit4_gate}
C {lab_pin.sym} 3680 350 0 1 {name=l245 sig_type=std_logic lab=bit4_gate}
T {500 kohm, soft start} 3740 270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3680 480 0 0 {name=Csoft_bit4
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
N 3680 450 3680 430 {lab=bit4_gate}
C {lab_pin.sym} 3680 430 0 1 {name=l246 sig_type=std_logic lab=bit4_gate}
N 3680 510 3680 530 {lab=vss}
C {lab_pin.sym} 3680 530 0 1 {name=l247 sig_type=std_logic lab=vss}
T {4 pF, 2 us with Rsoft} 3740 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 680 0 0 {name=Minput_p_bit4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3680 650 3680 630 {lab=vdd}
C {lab_pin.sym} 3680 630 0 1 {name=l248 sig_type=std_logic lab=vdd}
N 3680 710 3680 730 {lab=bit4_inverted}
C {lab_pin.sym} 3680 730 0 1 {name=l249 sig_type=std_logic lab=bit4_inverted}
N 3640 680 3620 680 {lab=code4}
C {lab_pin.sym} 3620 680 0 0 {name=l250 sig_type=std_logic lab=code4}
N 3680 680 3760 680 {lab=vdd}
C {lab_pin.sym} 3760 680 0 1 {name=l251 sig_type=std_logic lab=vdd}
T {minimum inverter,
no static current} 3800 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 860 0 0 {name=Minput_n_bit4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3680 830 3680 810 {lab=bit4_inverted}
C {lab_pin.sym} 3680 810 0 1 {name=l252 sig_type=std_logic lab=bit4_inverted}
N 3680 890 3680 910 {lab=vss}
C {lab_pin.sym} 3680 910 0 1 {name=l253 sig_type=std_logic lab=vss}
N 3640 860 3620 860 {lab=code4}
C {lab_pin.sym} 3620 860 0 0 {name=l254 sig_type=std_logic lab=code4}
N 3680 860 3760 860 {lab=vss}
C {lab_pin.sym} 3760 860 0 1 {name=l255 sig_type=std_logic lab=vss}
T {minimum inverter} 3800 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 1040 0 0 {name=Mdrive_p_bit4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3680 1010 3680 990 {lab=vdd}
C {lab_pin.sym} 3680 990 0 1 {name=l256 sig_type=std_logic lab=vdd}
N 3680 1070 3680 1090 {lab=bit4_drive}
C {lab_pin.sym} 3680 1090 0 1 {name=l257 sig_type=std_logic lab=bit4_drive}
N 3640 1040 3620 1040 {lab=bit4_inverted}
C {lab_pin.sym} 3620 1040 0 0 {name=l258 sig_type=std_logic lab=bit4_inverted}
N 3680 1040 3760 1040 {lab=vdd}
C {lab_pin.sym} 3760 1040 0 1 {name=l259 sig_type=std_logic lab=vdd}
T {drives Rsoft to vdd} 3800 1010 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 1220 0 0 {name=Mdrive_n_bit4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3680 1190 3680 1170 {lab=bit4_drive}
C {lab_pin.sym} 3680 1170 0 1 {name=l260 sig_type=std_logic lab=bit4_drive}
N 3680 1250 3680 1270 {lab=vss}
C {lab_pin.sym} 3680 1270 0 1 {name=l261 sig_type=std_logic lab=vss}
N 3640 1220 3620 1220 {lab=bit4_inverted}
C {lab_pin.sym} 3620 1220 0 0 {name=l262 sig_type=std_logic lab=bit4_inverted}
N 3680 1220 3760 1220 {lab=vss}
C {lab_pin.sym} 3760 1220 0 1 {name=l263 sig_type=std_logic lab=vss}
T {drives Rsoft to vss} 3800 1190 0 0 0.25 0.25 {}
