v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 20 -30 {}
L 4 20 -30 20 30 {}
L 4 20 30 -20 30 {}
L 4 -20 30 -20 -30 {}
L 4 20 -10 40 -10 {}
L 4 20 10 40 10 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 37.5 -12.5 42.5 -7.5 {name=HI dir=out}
B 5 37.5 7.5 42.5 12.5 {name=LO dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {HI} 0 -15 0 0 0.15 0.15 {}
T {LO} 0 5 0 0 0.15 0.15 {}
T {VDD} -10 -25 0 0 0.15 0.15 {}
T {VSS} -10 15 0 0 0.15 0.15 {}
T {@symname} 25 30 0 0 0.2 0.2 {}
T {@name} 25 -45 0 0 0.2 0.2 {}
