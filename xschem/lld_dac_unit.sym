v {xschem version=3.4.7 file_version=1.2
*-------------------------------------------------------------------------------
* lld_dac_unit.sym   one 193.5 uA unit of the DAC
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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 0 100 0 {}
L 4 -100 40 -80 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=drain dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=gate dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=middle dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=mirror_gate dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {drain} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {gate} -75 -46 0 0 0.2 0.2 {}
T {middle} 75 -6 0 1 0.2 0.2 {}
T {mirror_gate} -75 34 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
