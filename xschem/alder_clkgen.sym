v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=CLK dir=in}
L 4 -100 -70 -80 -70 {}
T {CLK} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=SAMPLE dir=in}
L 4 -100 -50 -80 -50 {}
T {SAMPLE} -75 -56 0 0 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=LCK dir=out}
L 4 80 -70 100 -70 {}
T {LCK} 75 -76 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=TS dir=out}
L 4 80 -50 100 -50 {}
T {TS} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=BS dir=out}
L 4 80 -30 100 -30 {}
T {BS} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=BSB dir=out}
L 4 80 -10 100 -10 {}
T {BSB} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=EN dir=out}
L 4 80 10 100 10 {}
T {EN} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=ENB dir=out}
L 4 80 30 100 30 {}
T {ENB} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=VDD dir=inout}
L 4 80 50 100 50 {}
T {VDD} 75 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=VSS dir=inout}
L 4 80 70 100 70 {}
T {VSS} 75 64 0 1 0.15 0.15 {}
T {@symname} -60 -110 0 0 0.2 0.2 {}
T {@name} -60 95 0 0 0.2 0.2 {}
