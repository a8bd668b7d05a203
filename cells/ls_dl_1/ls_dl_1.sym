v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -40 -80 -40 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDDL dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IN} -55 -5 0 0 0.2 0.2 {}
T {OUT} 55 -5 0 1 0.2 0.2 {}
T {VDDL} -45 -55 0 0 0.2 0.2 {}
T {VDD} 15 -55 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
