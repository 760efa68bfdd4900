v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
alder_latch.sch : PMOS-input StrongARM, buffers, SR latch
==============================================================================} -460 -760 0 0 0.3 0.3 {}
T {Ports} -460 -640 0 0 0.3 0.3 {}
C {ipin.sym} -460 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -460 -570 0 0 {name=p2 lab=INN}
C {ipin.sym} -460 -540 0 0 {name=p3 lab=LCK}
C {opin.sym} -360 -510 0 0 {name=p4 lab=COMP}
C {iopin.sym} -360 -480 0 0 {name=p5 lab=VDD}
C {iopin.sym} -360 -450 0 0 {name=p6 lab=VSS}
T {StrongARM} 0 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -580 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -580 0 0 {name=l1 sig_type=std_logic lab=LCK}
C {lab_pin.sym} 120 -610 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -550 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -580 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {tail switch, off while LCK is high} 140 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MA l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -460 0 0 {name=l5 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -490 0 1 {name=l6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -430 0 1 {name=l7 sig_type=std_logic lab=XA}
C {lab_pin.sym} 20 -460 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {W*L = 2 um2 for about 1.6 mV sigma} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -460 0 0 {name=MB l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -460 0 0 {name=l9 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -490 0 1 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -430 0 1 {name=l11 sig_type=std_logic lab=XB}
C {lab_pin.sym} 220 -460 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {matched to MA} 240 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -340 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 -370 0 1 {name=l14 sig_type=std_logic lab=XA}
C {lab_pin.sym} 20 -310 0 1 {name=l15 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 -340 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {cross-coupled, fast regeneration} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -340 0 0 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 -370 0 1 {name=l18 sig_type=std_logic lab=XB}
C {lab_pin.sym} 220 -310 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 220 -340 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {matched to M3} 240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -220 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 -250 0 1 {name=l22 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 -190 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -220 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {cross-coupled} 40 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -220 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -220 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 -250 0 1 {name=l26 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 220 -190 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {matched to M5} 240 -230 0 0 0.2 0.2 {}
T {Reset} 400 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -540 0 0 {name=MRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -540 0 0 {name=l29 sig_type=std_logic lab=LCK}
C {lab_pin.sym} 420 -570 0 1 {name=l30 sig_type=std_logic lab=XA}
C {lab_pin.sym} 420 -510 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -540 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {clears XA while LCK is high} 440 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -440 0 0 {name=MRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -440 0 0 {name=l33 sig_type=std_logic lab=LCK}
C {lab_pin.sym} 420 -470 0 1 {name=l34 sig_type=std_logic lab=XB}
C {lab_pin.sym} 420 -410 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -440 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {clears XB} 440 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -340 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -340 0 0 {name=l37 sig_type=std_logic lab=LCK}
C {lab_pin.sym} 420 -370 0 1 {name=l38 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 -310 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -340 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {clears OUTN} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=l41 sig_type=std_logic lab=LCK}
C {lab_pin.sym} 420 -270 0 1 {name=l42 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 -210 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -240 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {clears OUTP} 440 -250 0 0 0.2 0.2 {}
T {Buffers} 700 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -560 0 0 {name=MBPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -560 0 0 {name=l45 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 720 -590 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -530 0 1 {name=l47 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 720 -560 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {equal loads on both outputs} 740 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -460 0 0 {name=MBPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -460 0 0 {name=l49 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 720 -490 0 1 {name=l50 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 720 -430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -460 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=MBNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -340 0 0 {name=l53 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 720 -370 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -310 0 1 {name=l55 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 720 -340 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {matched to MBPP} 740 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -240 0 0 {name=MBNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -240 0 0 {name=l57 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 720 -270 0 1 {name=l58 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 720 -210 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -240 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {matched to MBPN} 740 -250 0 0 0.2 0.2 {}
T {SR latch} 1000 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -580 0 0 {name=MQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -580 0 0 {name=l61 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1020 -610 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -550 0 1 {name=l63 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1020 -580 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {NAND, drives the register input} 1040 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -480 0 0 {name=MQP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -480 0 0 {name=l65 sig_type=std_logic lab=COMPB}
C {lab_pin.sym} 1020 -510 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -450 0 1 {name=l67 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1020 -480 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -380 0 0 {name=MQN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -380 0 0 {name=l69 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1020 -410 0 1 {name=l70 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1020 -350 0 1 {name=l71 sig_type=std_logic lab=QM}
C {lab_pin.sym} 1020 -380 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -280 0 0 {name=MQN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -280 0 0 {name=l73 sig_type=std_logic lab=COMPB}
C {lab_pin.sym} 1020 -310 0 1 {name=l74 sig_type=std_logic lab=QM}
C {lab_pin.sym} 1020 -250 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -280 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -580 0 0 {name=MBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -580 0 0 {name=l77 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1320 -610 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -550 0 1 {name=l79 sig_type=std_logic lab=COMPB}
C {lab_pin.sym} 1320 -580 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {matched NAND} 1340 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -480 0 0 {name=MBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -480 0 0 {name=l81 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1320 -510 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -450 0 1 {name=l83 sig_type=std_logic lab=COMPB}
C {lab_pin.sym} 1320 -480 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -380 0 0 {name=MBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -380 0 0 {name=l85 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1320 -410 0 1 {name=l86 sig_type=std_logic lab=COMPB}
C {lab_pin.sym} 1320 -350 0 1 {name=l87 sig_type=std_logic lab=BM}
C {lab_pin.sym} 1320 -380 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -280 0 0 {name=MBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -280 0 0 {name=l89 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1320 -310 0 1 {name=l90 sig_type=std_logic lab=BM}
C {lab_pin.sym} 1320 -250 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -280 0 1 {name=l92 sig_type=std_logic lab=VSS}
