v {xschem version=3.4.7 file_version=1.2
*-------------------------------------------------------------------------------
* lld_dac_leg.sch   one 193.5 uA unit of the DAC
*-------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=drain}
C {ipin.sym} -300 -220 0 0 {name=p2 lab=cascode_gate}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=mirror_gate}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=switch_gate}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -260 0 0 {name=Mcascode
l=1u
w=93u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -290 80 -310 {lab=drain}
C {lab_pin.sym} 80 -310 0 1 {name=l1 sig_type=std_logic lab=drain}
N 80 -230 80 -210 {lab=mirror_drain}
C {lab_pin.sym} 80 -210 0 1 {name=l2 sig_type=std_logic lab=mirror_drain}
N 40 -260 20 -260 {lab=cascode_gate}
C {lab_pin.sym} 20 -260 0 0 {name=l3 sig_type=std_logic lab=cascode_gate}
N 80 -260 160 -260 {lab=vss}
C {lab_pin.sym} 160 -260 0 1 {name=l4 sig_type=std_logic lab=vss}
T {12 fingers of 7.75u/1u,
saturated at 1.08 V slow} 200 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -80 0 0 {name=Mmirror
l=2u
w=62u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -110 80 -130 {lab=mirror_drain}
C {lab_pin.sym} 80 -130 0 1 {name=l5 sig_type=std_logic lab=mirror_drain}
N 80 -50 80 -30 {lab=switch_drain}
C {lab_pin.sym} 80 -30 0 1 {name=l6 sig_type=std_logic lab=switch_drain}
N 40 -80 20 -80 {lab=mirror_gate}
C {lab_pin.sym} 20 -80 0 0 {name=l7 sig_type=std_logic lab=mirror_gate}
N 80 -80 160 -80 {lab=vss}
C {lab_pin.sym} 160 -80 0 1 {name=l8 sig_type=std_logic lab=vss}
T {8 fingers of 7.75u/2u, the
replica has 4 of 7.5u} 200 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 100 0 0 {name=Mswitch
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 70 80 50 {lab=switch_drain}
C {lab_pin.sym} 80 50 0 1 {name=l9 sig_type=std_logic lab=switch_drain}
N 80 130 80 150 {lab=vss}
C {lab_pin.sym} 80 150 0 1 {name=l10 sig_type=std_logic lab=vss}
N 40 100 20 100 {lab=switch_gate}
C {lab_pin.sym} 20 100 0 0 {name=l11 sig_type=std_logic lab=switch_gate}
N 80 100 160 100 {lab=vss}
C {lab_pin.sym} 160 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {4 mV drop at 193.5 uA} 200 70 0 0 0.25 0.25 {}
