v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
alder_preamp.sch : weak-inversion NMOS pair, PMOS diode loads
==============================================================================} -460 -560 0 0 0.3 0.3 {}
T {Ports} -460 -440 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -400 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -370 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 -340 0 0 {name=p5 lab=NBIAS}
C {iopin.sym} -300 -310 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=VSS}

T {Bias} -460 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 -100 0 0 {name=R1 w=0.5e-6 l=1000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -70 0 1 {name=l2 sig_type=std_logic lab=NBIAS}
T {2000 squares set about 2 uA from VDD} -380 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 40 0 0 {name=MB l=4u w=1u ng=1 m=43 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 40 0 0 {name=l3 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -380 10 0 1 {name=l4 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -380 70 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 40 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {43 units of the trim sink cell} -360 30 0 0 0.2 0.2 {}

T {Tail} -100 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 40 0 0 {name=MT l=4u w=1u ng=1 m=261 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 40 0 0 {name=l7 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -20 10 0 1 {name=l8 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 70 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 40 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {261 cells set the trim step near 0.67 mV, inside the span and step window at every corner} 0 30 0 0 0.2 0.2 {}

T {Input pair} 200 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -100 0 0 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} 280 -130 0 1 {name=l12 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 -70 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 -100 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {W*L = 40 um2 for 0.6 mV sigma, weak inversion at gm/ID near 27} 300 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 40 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 280 10 0 1 {name=l16 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 70 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 40 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {matched to M1} 300 30 0 0 0.2 0.2 {}

T {Loads} 200 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -360 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -360 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 -390 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -330 0 1 {name=l21 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 -360 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {4 um wide diode: keeps the output common mode high enough for the pair at ff, 1.08 V, 85 C with the trim sinks} 300 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -260 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -260 0 0 {name=l23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 -290 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -230 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 -260 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {matched to M3} 300 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -360 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -360 0 0 {name=l27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 -390 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -330 0 1 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 680 -360 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {cross-coupled, half the diode: doubles the gain to about 7} 700 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -260 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -260 0 0 {name=l31 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 680 -290 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -230 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 -260 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {matched to M5} 700 -270 0 0 0.2 0.2 {}
