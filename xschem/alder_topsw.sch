v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VCM}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=TS}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MN1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l6 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 -50 0 1 {name=l7 sig_type=std_logic lab=MID}
C {lab_pin.sym} -20 -80 0 0 {name=l8 sig_type=std_logic lab=TS}
C {lab_pin.sym} 20 -80 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {three in series, with MP 7.2 kOhm at slow and VCM 0.475 V, 75 ns on 10.44 pF} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l10 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 110 0 1 {name=l11 sig_type=std_logic lab=LOW}
C {lab_pin.sym} -20 80 0 0 {name=l12 sig_type=std_logic lab=TS}
C {lab_pin.sym} 20 80 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {minimum L has the highest threshold hot} 70 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l20 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 240 0 0 {name=l22 sig_type=std_logic lab=TS}
C {lab_pin.sym} 20 240 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {a third device keeps the loss under 1.5 fC when the open plate undershoots to -0.17 V at ff and 85 C, where two of 4 um lost 2.6 fC} 70 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l14 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 280 0 0 0 {name=l16 sig_type=std_logic lab=TS_B}
C {lab_pin.sym} 320 0 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {pulls the plate down from above VCM, where the NMOS pair saturates} 370 -30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 200 0 0 {name=XINV VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 200 0 0 {name=l18 sig_type=std_logic lab=TS}
C {lab_pin.sym} 340 200 0 1 {name=l19 sig_type=std_logic lab=TS_B}
T {local complement, so TS stays the only control} 260 230 0 0 0.2 0.2 {}
T {============================================================} -400 -420 0 0 0.2 0.2 {}
T {alder_topsw.sch : top-plate switch to VCM} -400 -400 0 0 0.2 0.2 {}
T {============================================================} -400 -380 0 0 0.2 0.2 {}
