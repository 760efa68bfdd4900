v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=SAMPLE}
C {opin.sym} -400 -240 0 0 {name=p3 lab=LCK}
C {opin.sym} -400 -210 0 0 {name=p4 lab=TS}
C {opin.sym} -400 -180 0 0 {name=p5 lab=BS}
C {opin.sym} -400 -150 0 0 {name=p6 lab=BSB}
C {opin.sym} -400 -120 0 0 {name=p7 lab=EN}
C {opin.sym} -400 -90 0 0 {name=p8 lab=ENB}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -400 0 0 {name=XLCK1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -400 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 -400 0 1 {name=l12 sig_type=std_logic lab=LCK_B}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 -400 0 0 {name=XLCK2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 -400 0 0 {name=l13 sig_type=std_logic lab=LCK_B}
C {lab_pin.sym} 240 -400 0 1 {name=l14 sig_type=std_logic lab=LCK}
T {drives the latch clock in well under 0.1 ns} 160 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -250 0 0 {name=XTS1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -250 0 0 {name=l15 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 40 -250 0 1 {name=l16 sig_type=std_logic lab=TS_B}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 -250 0 0 {name=XTS2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 -250 0 0 {name=l17 sig_type=std_logic lab=TS_B}
C {lab_pin.sym} 240 -250 0 1 {name=l18 sig_type=std_logic lab=TS}
T {sharp edge, this edge is the sampling instant} 160 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 -100 0 0 {name=XDLY1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -100 0 0 {name=l19 sig_type=std_logic lab=TS}
C {lab_pin.sym} 40 -100 0 1 {name=l20 sig_type=std_logic lab=TS_MID}
T {two L 0.5 um delay cells hold TS ahead of BS at fast} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 -100 0 0 {name=XDLY2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 -100 0 0 {name=l21 sig_type=std_logic lab=TS_MID}
C {lab_pin.sym} 240 -100 0 1 {name=l22 sig_type=std_logic lab=TS_LATE}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -100 0 0 {name=XDLYB VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 -100 0 0 {name=l23 sig_type=std_logic lab=TS_LATE}
C {lab_pin.sym} 440 -100 0 1 {name=l24 sig_type=std_logic lab=OPEN}
T {BS may close only once EN is low, and may open only after TS has opened} -300 -20 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 50 0 0 {name=XBS VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 30 0 0 {name=l25 sig_type=std_logic lab=OPEN}
C {lab_pin.sym} -60 70 0 0 {name=l26 sig_type=std_logic lab=EN}
C {lab_pin.sym} 60 50 0 1 {name=l27 sig_type=std_logic lab=GATE}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 200 50 0 0 {name=XBSB VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 50 0 0 {name=l28 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 240 50 0 1 {name=l29 sig_type=std_logic lab=BSB}
T {BSB drives 74 PMOS gates of two sides} 160 80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 200 150 0 0 {name=XBS1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 150 0 0 {name=l30 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 240 150 0 1 {name=l31 sig_type=std_logic lab=GATE_B}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 400 150 0 0 {name=XBS2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 150 0 0 {name=l32 sig_type=std_logic lab=GATE_B}
C {lab_pin.sym} 440 150 0 1 {name=l33 sig_type=std_logic lab=BS}
T {BS drives 74 NMOS gates of two sides} 360 180 0 0 0.2 0.2 {}
T {EN may rise only after BS has fallen} -300 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 300 0 0 {name=XEN VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 280 0 0 {name=l34 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} -60 320 0 0 {name=l35 sig_type=std_logic lab=BS}
C {lab_pin.sym} 60 300 0 1 {name=l36 sig_type=std_logic lab=DRIVE}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 300 0 0 {name=XENB VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 300 0 0 {name=l37 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 240 300 0 1 {name=l38 sig_type=std_logic lab=ENB}
T {ENB drives 74 PMOS enable gates} 160 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 400 0 0 {name=XEN1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 400 0 0 {name=l39 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 240 400 0 1 {name=l40 sig_type=std_logic lab=DRIVE_B}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 400 0 0 {name=XEN2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 400 0 0 {name=l41 sig_type=std_logic lab=DRIVE_B}
C {lab_pin.sym} 440 400 0 1 {name=l42 sig_type=std_logic lab=EN}
T {EN drives 74 NMOS enable gates} 360 430 0 0 0.2 0.2 {}
T {============================================================} -400 -420 0 0 0.2 0.2 {}
T {alder_clkgen.sch : latch clock and non-overlapping sampling controls} -400 -400 0 0 0.2 0.2 {}
T {============================================================} -400 -380 0 0 0.2 0.2 {}
