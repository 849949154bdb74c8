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
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=in}
L 4 -80 -40 -60 -40 {}
T {in} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=fb dir=inout}
L 4 -80 0 -60 0 {}
T {fb} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=nsink dir=in}
L 4 -80 40 -60 40 {}
T {nsink} -55 34 0 0 0.2 0.2 {}
B 5 -42.5 77.5 -37.5 82.5 {name=pload dir=in}
L 4 -40 80 -40 100 {}
T {pload} -38 62 0 0 0.2 0.2 {}
B 5 37.5 77.5 42.5 82.5 {name=ncas dir=in}
L 4 40 80 40 100 {}
T {ncas} 42 62 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=enable dir=in}
L 4 60 40 80 40 {}
T {enable} 55 34 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 5 -85 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 5 75 0 0 0.2 0.2 {}
T {csa} -15 -6 0 0 0.3 0.3 {}
T {@name} 60 -100 0 0 0.2 0.2 {}
