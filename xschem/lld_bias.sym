v {xschem version=3.4.7 file_version=1.2
*-------------------------------------------------------------------------------
* lld_bias.sym   reference mirror tree for the tails and DAC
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
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 20 -100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=iref dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=vbn dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vbd dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=en dir=in}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {iref} -95 -26 0 0 0.2 0.2 {}
T {vbn} 95 -26 0 1 0.2 0.2 {}
T {vbd} 95 14 0 1 0.2 0.2 {}
T {en} -95 14 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -80 0 0 0.2 0.2 {}
