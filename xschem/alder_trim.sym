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
alder_trim.sym : comparator offset trim symbol
==============================================================================} -120 -220 0 0 0.15 0.15 {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
T {T4} -75 -88 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=T4 dir=in}
L 4 -100 -40 -80 -40 {}
T {T3} -75 -48 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=T3 dir=in}
L 4 -100 0 -80 0 {}
T {T2} -75 -8 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=T2 dir=in}
L 4 -100 40 -80 40 {}
T {T1} -75 32 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=T1 dir=in}
L 4 -100 80 -80 80 {}
T {T0} -75 72 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=T0 dir=in}
L 4 100 -80 80 -80 {}
T {OUTP} 75 -88 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=OUTP dir=inout}
L 4 100 -40 80 -40 {}
T {OUTN} 75 -48 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTN dir=inout}
L 4 100 0 80 0 {}
T {NBIAS} 75 -8 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=NBIAS dir=inout}
L 4 0 -140 0 -120 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 140 0 120 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
