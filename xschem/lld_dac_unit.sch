v {xschem version=3.4.7 file_version=1.2
*-------------------------------------------------------------------------------
* lld_dac_unit.sch   one 193.5 uA unit of the DAC
*-------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -420 0 0 0.5 0.5 {}
L 4 -400 -385 -200 -385 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=drain}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=gate}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=middle}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=mirror_gate}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vss}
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
N 80 -230 80 -210 {lab=middle}
C {lab_pin.sym} 80 -210 0 1 {name=l2 sig_type=std_logic lab=middle}
N 40 -260 20 -260 {lab=gate}
C {lab_pin.sym} 20 -260 0 0 {name=l3 sig_type=std_logic lab=gate}
N 80 -260 160 -260 {lab=vss}
C {lab_pin.sym} 160 -260 0 1 {name=l4 sig_type=std_logic lab=vss}
T {12 fingers of 7.75u/1u,
saturated at 1.08 V slow} 240 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -80 0 0 {name=Mmirror
l=1u
w=31u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -110 80 -130 {lab=middle}
C {lab_pin.sym} 80 -130 0 1 {name=l5 sig_type=std_logic lab=middle}
N 80 -50 80 -30 {lab=vss}
C {lab_pin.sym} 80 -30 0 1 {name=l6 sig_type=std_logic lab=vss}
N 40 -80 20 -80 {lab=mirror_gate}
C {lab_pin.sym} 20 -80 0 0 {name=l7 sig_type=std_logic lab=mirror_gate}
N 80 -80 160 -80 {lab=vss}
C {lab_pin.sym} 160 -80 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4 fingers of 7.75u/1u, 31 um2, over four times
the Pelgrom need of 3 um2, W/L of the 2 um mirror} 240 -110 0 0 0.25 0.25 {}
