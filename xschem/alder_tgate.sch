v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {.param units=1}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=BS}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=BSB}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.2u w=1u ng=1 m=\{units\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=BS}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {L 0.2 um has the lowest R times area at 0.55 to 0.66 V (slow)} 70 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP l=0.2u w=1u ng=1 m=\{units\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 320 30 0 1 {name=l12 sig_type=std_logic lab=IN}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=BSB}
C {lab_pin.sym} 320 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {equal to MN, a wider P side did not lower the worst R} 370 -30 0 0 0.2 0.2 {}
T {one unit serves 32 unit capacitors, sixteen on the MSB give tau 10 ns at 0.585 V (slow)} -300 120 0 0 0.2 0.2 {}
T {============================================================} -400 -420 0 0 0.2 0.2 {}
T {alder_tgate.sch : bottom-plate transmission gate, one unit} -400 -400 0 0 0.2 0.2 {}
T {============================================================} -400 -380 0 0 0.2 0.2 {}
T {units: unit cells in parallel (m of every device), set per bit by the DAC side} -300 150 0 0 0.2 0.2 {}
