v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {.param units=1}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=ENB}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VREF}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=\{units\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l8 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 -170 0 1 {name=l9 sig_type=std_logic lab=UP}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -200 0 1 {name=l11 sig_type=std_logic lab=VREF}
T {pull-up stack near 12 kOhm at slow, the MSB settles with tau 3 to 4 ns} 70 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=\{units\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l12 sig_type=std_logic lab=UP}
C {lab_pin.sym} 20 -50 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 -80 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -80 0 1 {name=l15 sig_type=std_logic lab=VREF}
T {enable device, same size as MP1} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=\{units\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l16 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 110 0 1 {name=l17 sig_type=std_logic lab=DOWN}
C {lab_pin.sym} -20 80 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 80 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {enable device, same size as MN1} 70 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=\{units\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l20 sig_type=std_logic lab=DOWN}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {pull-down stack near 6 kOhm at slow} 70 170 0 0 0.2 0.2 {}
T {PMOS wells sit on VREF, so the 1.0 V rail is the source of the pull-up} -300 300 0 0 0.2 0.2 {}
T {============================================================} -400 -420 0 0 0.2 0.2 {}
T {alder_driver.sch : tri-state bottom-plate driver on VREF, one unit} -400 -400 0 0 0.2 0.2 {}
T {============================================================} -400 -380 0 0 0.2 0.2 {}
T {units: unit cells in parallel (m of every device), set per bit by the DAC side} -300 330 0 0 0.2 0.2 {}
