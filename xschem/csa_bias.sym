v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=in}
L 4 -80 0 -60 0 {}
T {iref} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=nsink dir=out}
L 4 60 -40 80 -40 {}
T {nsink} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=pload dir=out}
L 4 60 0 80 0 {}
T {pload} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=ncas dir=out}
L 4 60 40 80 40 {}
T {ncas} 55 34 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 5 -85 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 5 75 0 0 0.2 0.2 {}
T {csa_bias} -30 -6 0 0 0.3 0.3 {}
T {@name} 60 -100 0 0 0.2 0.2 {}
