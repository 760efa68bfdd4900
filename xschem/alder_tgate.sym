v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 97.5 -32.5 102.5 -27.5 {name=IN dir=inout}
L 4 80 -30 100 -30 {}
T {IN} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=OUT dir=inout}
L 4 80 -10 100 -10 {}
T {OUT} 75 -16 0 1 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=BS dir=in}
L 4 -100 -30 -80 -30 {}
T {BS} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=BSB dir=in}
L 4 -100 -10 -80 -10 {}
T {BSB} -75 -16 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=VDD dir=inout}
L 4 80 10 100 10 {}
T {VDD} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
L 4 80 30 100 30 {}
T {VSS} 75 24 0 1 0.15 0.15 {}
T {@symname} -60 -70 0 0 0.2 0.2 {}
T {@name} -60 55 0 0 0.2 0.2 {}
