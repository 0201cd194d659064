v {xschem version=3.4.7 file_version=1.2
*-------------------------------------------------------------------------------
* lld_dac.sym   5-bit VCSEL bias sink with soft start
*-------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 120 -100 140 -100 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 -140 -140 -120 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=isink dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vbd dir=inout}
B 5 -142.5 -142.5 -137.5 -137.5 {name=en dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=code4 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=code3 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=code2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=code1 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=code0 dir=in}
T {vdd} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 120 0 0 0.2 0.2 {}
T {isink} 115 -106 0 1 0.2 0.2 {}
T {vbd} -115 -106 0 0 0.2 0.2 {}
T {en} -115 -146 0 0 0.2 0.2 {}
T {code4} -115 -66 0 0 0.2 0.2 {}
T {code3} -115 -26 0 0 0.2 0.2 {}
T {code2} -115 14 0 0 0.2 0.2 {}
T {code1} -115 54 0 0 0.2 0.2 {}
T {code0} -115 94 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -160 0 0 0.2 0.2 {}
