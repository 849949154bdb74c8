v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -60 {}
T {@symname} -90 -90 0 0 0.3 0.3 {}
T {@name} -90 85 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ibias dir=in}
L 4 -120 -40 -100 -40 {}
T {ibias} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=powerdown dir=in}
L 4 -120 -20 -100 -20 {}
T {powerdown} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=iref_csa dir=out}
L 4 100 -40 120 -40 {}
T {iref_csa} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=iref_a1 dir=out}
L 4 100 -20 120 -20 {}
T {iref_a1} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=iref_a2 dir=out}
L 4 100 0 120 0 {}
T {iref_a2} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=iref_a3 dir=out}
L 4 100 20 120 20 {}
T {iref_a3} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vref dir=out}
L 4 100 40 120 40 {}
T {vref} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=enable dir=out}
L 4 100 60 120 60 {}
T {enable} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
