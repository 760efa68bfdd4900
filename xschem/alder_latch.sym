v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {==============================================================================
alder_latch.sym : comparator latch symbol
==============================================================================} -120 -180 0 0 0.15 0.15 {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
T {INP} -75 -48 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
L 4 -100 0 -80 0 {}
T {INN} -75 -8 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
L 4 -100 40 -80 40 {}
T {LCK} -75 32 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=LCK dir=in}
L 4 100 -40 80 -40 {}
T {COMP} 75 -48 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=COMP dir=out}
L 4 0 -100 0 -80 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 100 0 80 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
