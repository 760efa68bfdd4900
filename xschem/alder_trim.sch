v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
alder_trim.sch : 5-bit steered trim current sinks
==============================================================================} -460 -760 0 0 0.3 0.3 {}
T {Ports} -460 -640 0 0 0.3 0.3 {}
C {ipin.sym} -460 -600 0 0 {name=p1 lab=T4}
C {ipin.sym} -460 -570 0 0 {name=p2 lab=T3}
C {ipin.sym} -460 -540 0 0 {name=p3 lab=T2}
C {ipin.sym} -460 -510 0 0 {name=p4 lab=T1}
C {ipin.sym} -460 -480 0 0 {name=p5 lab=T0}
C {iopin.sym} -360 -450 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -360 -420 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -360 -390 0 0 {name=p8 lab=NBIAS}
C {iopin.sym} -360 -360 0 0 {name=p9 lab=VDD}
C {iopin.sym} -360 -330 0 0 {name=p10 lab=VSS}
T {Bit 0} -20 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -380 0 0 {name=l1 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 -410 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -350 0 1 {name=l3 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 20 -380 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum inverter, static input} 40 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l5 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 -310 0 1 {name=l6 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 20 -250 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MP0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l9 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 -150 0 1 {name=l10 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 -120 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {one steering unit per sink unit} 40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MN0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -20 0 0 {name=l13 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 20 -50 0 1 {name=l14 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 10 0 1 {name=l15 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 -20 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matched to MP0} 40 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MS0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l17 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 90 0 1 {name=l18 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 150 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {unit sink, same cell as the tail} 40 110 0 0 0.2 0.2 {}
T {Bit 1} 280 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -380 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -380 0 0 {name=l21 sig_type=std_logic lab=T1}
C {lab_pin.sym} 320 -410 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -350 0 1 {name=l23 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 320 -380 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -280 0 0 {name=l25 sig_type=std_logic lab=T1}
C {lab_pin.sym} 320 -310 0 1 {name=l26 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 320 -250 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -280 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MP1 l=0.5u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -120 0 0 {name=l29 sig_type=std_logic lab=T1}
C {lab_pin.sym} 320 -150 0 1 {name=l30 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 -90 0 1 {name=l31 sig_type=std_logic lab=S1}
C {lab_pin.sym} 320 -120 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {2 units} 340 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=MN1 l=0.5u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -20 0 0 {name=l33 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 320 -50 0 1 {name=l34 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 10 0 1 {name=l35 sig_type=std_logic lab=S1}
C {lab_pin.sym} 320 -20 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {2 units} 340 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MS1 l=4u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l37 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 320 90 0 1 {name=l38 sig_type=std_logic lab=S1}
C {lab_pin.sym} 320 150 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 120 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {2 unit sinks} 340 110 0 0 0.2 0.2 {}
T {Bit 2} 580 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -380 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -380 0 0 {name=l41 sig_type=std_logic lab=T2}
C {lab_pin.sym} 620 -410 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -350 0 1 {name=l43 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 620 -380 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -280 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -280 0 0 {name=l45 sig_type=std_logic lab=T2}
C {lab_pin.sym} 620 -310 0 1 {name=l46 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 620 -250 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -280 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MP2 l=0.5u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=l49 sig_type=std_logic lab=T2}
C {lab_pin.sym} 620 -150 0 1 {name=l50 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 -90 0 1 {name=l51 sig_type=std_logic lab=S2}
C {lab_pin.sym} 620 -120 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {4 units} 640 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -20 0 0 {name=MN2 l=0.5u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -20 0 0 {name=l53 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 620 -50 0 1 {name=l54 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 10 0 1 {name=l55 sig_type=std_logic lab=S2}
C {lab_pin.sym} 620 -20 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {4 units} 640 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MS2 l=4u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l57 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 620 90 0 1 {name=l58 sig_type=std_logic lab=S2}
C {lab_pin.sym} 620 150 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 120 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {4 unit sinks} 640 110 0 0 0.2 0.2 {}
T {Bit 3} 880 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -380 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -380 0 0 {name=l61 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 -410 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -350 0 1 {name=l63 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 920 -380 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -280 0 0 {name=l65 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 -310 0 1 {name=l66 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 920 -250 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -280 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -120 0 0 {name=MP3 l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -120 0 0 {name=l69 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 -150 0 1 {name=l70 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 -90 0 1 {name=l71 sig_type=std_logic lab=S3}
C {lab_pin.sym} 920 -120 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {8 units} 940 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -20 0 0 {name=MN3 l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -20 0 0 {name=l73 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 920 -50 0 1 {name=l74 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 10 0 1 {name=l75 sig_type=std_logic lab=S3}
C {lab_pin.sym} 920 -20 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {8 units} 940 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MS3 l=4u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 120 0 0 {name=l77 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 920 90 0 1 {name=l78 sig_type=std_logic lab=S3}
C {lab_pin.sym} 920 150 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 120 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {8 unit sinks} 940 110 0 0 0.2 0.2 {}
T {Bit 4} 1180 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -380 0 0 {name=MIP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -380 0 0 {name=l81 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1220 -410 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -350 0 1 {name=l83 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 1220 -380 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -280 0 0 {name=MIN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -280 0 0 {name=l85 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1220 -310 0 1 {name=l86 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 1220 -250 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -280 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MP4 l=0.5u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -120 0 0 {name=l89 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1220 -150 0 1 {name=l90 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 -90 0 1 {name=l91 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1220 -120 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {16 units} 1240 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -20 0 0 {name=MN4 l=0.5u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -20 0 0 {name=l93 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 1220 -50 0 1 {name=l94 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 10 0 1 {name=l95 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1220 -20 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {16 units} 1240 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MS4 l=4u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 120 0 0 {name=l97 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1220 90 0 1 {name=l98 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1220 150 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 120 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {16 unit sinks} 1240 110 0 0 0.2 0.2 {}
