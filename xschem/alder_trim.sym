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
alder_trim.sym : unary offset trim symbol
==============================================================================} -120 -740 0 0 0.15 0.15 {}
L 4 -80 -640 80 -640 {}
L 4 80 -640 80 640 {}
L 4 80 640 -80 640 {}
L 4 -80 640 -80 -640 {}
L 4 -100 -620 -80 -620 {}
T {TH1} -75 -626 0 0 0.15 0.15 {}
B 5 -102.5 -622.5 -97.5 -617.5 {name=TH1 dir=in}
L 4 -100 -600 -80 -600 {}
T {TH2} -75 -606 0 0 0.15 0.15 {}
B 5 -102.5 -602.5 -97.5 -597.5 {name=TH2 dir=in}
L 4 -100 -580 -80 -580 {}
T {TH3} -75 -586 0 0 0.15 0.15 {}
B 5 -102.5 -582.5 -97.5 -577.5 {name=TH3 dir=in}
L 4 -100 -560 -80 -560 {}
T {TH4} -75 -566 0 0 0.15 0.15 {}
B 5 -102.5 -562.5 -97.5 -557.5 {name=TH4 dir=in}
L 4 -100 -540 -80 -540 {}
T {TH5} -75 -546 0 0 0.15 0.15 {}
B 5 -102.5 -542.5 -97.5 -537.5 {name=TH5 dir=in}
L 4 -100 -520 -80 -520 {}
T {TH6} -75 -526 0 0 0.15 0.15 {}
B 5 -102.5 -522.5 -97.5 -517.5 {name=TH6 dir=in}
L 4 -100 -500 -80 -500 {}
T {TH7} -75 -506 0 0 0.15 0.15 {}
B 5 -102.5 -502.5 -97.5 -497.5 {name=TH7 dir=in}
L 4 -100 -480 -80 -480 {}
T {TH8} -75 -486 0 0 0.15 0.15 {}
B 5 -102.5 -482.5 -97.5 -477.5 {name=TH8 dir=in}
L 4 -100 -460 -80 -460 {}
T {TH9} -75 -466 0 0 0.15 0.15 {}
B 5 -102.5 -462.5 -97.5 -457.5 {name=TH9 dir=in}
L 4 -100 -440 -80 -440 {}
T {TH10} -75 -446 0 0 0.15 0.15 {}
B 5 -102.5 -442.5 -97.5 -437.5 {name=TH10 dir=in}
L 4 -100 -420 -80 -420 {}
T {TH11} -75 -426 0 0 0.15 0.15 {}
B 5 -102.5 -422.5 -97.5 -417.5 {name=TH11 dir=in}
L 4 -100 -400 -80 -400 {}
T {TH12} -75 -406 0 0 0.15 0.15 {}
B 5 -102.5 -402.5 -97.5 -397.5 {name=TH12 dir=in}
L 4 -100 -380 -80 -380 {}
T {TH13} -75 -386 0 0 0.15 0.15 {}
B 5 -102.5 -382.5 -97.5 -377.5 {name=TH13 dir=in}
L 4 -100 -360 -80 -360 {}
T {TH14} -75 -366 0 0 0.15 0.15 {}
B 5 -102.5 -362.5 -97.5 -357.5 {name=TH14 dir=in}
L 4 -100 -340 -80 -340 {}
T {TH15} -75 -346 0 0 0.15 0.15 {}
B 5 -102.5 -342.5 -97.5 -337.5 {name=TH15 dir=in}
L 4 -100 -320 -80 -320 {}
T {TH16} -75 -326 0 0 0.15 0.15 {}
B 5 -102.5 -322.5 -97.5 -317.5 {name=TH16 dir=in}
L 4 -100 -300 -80 -300 {}
T {TH17} -75 -306 0 0 0.15 0.15 {}
B 5 -102.5 -302.5 -97.5 -297.5 {name=TH17 dir=in}
L 4 -100 -280 -80 -280 {}
T {TH18} -75 -286 0 0 0.15 0.15 {}
B 5 -102.5 -282.5 -97.5 -277.5 {name=TH18 dir=in}
L 4 -100 -260 -80 -260 {}
T {TH19} -75 -266 0 0 0.15 0.15 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=TH19 dir=in}
L 4 -100 -240 -80 -240 {}
T {TH20} -75 -246 0 0 0.15 0.15 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=TH20 dir=in}
L 4 -100 -220 -80 -220 {}
T {TH21} -75 -226 0 0 0.15 0.15 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=TH21 dir=in}
L 4 -100 -200 -80 -200 {}
T {TH22} -75 -206 0 0 0.15 0.15 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=TH22 dir=in}
L 4 -100 -180 -80 -180 {}
T {TH23} -75 -186 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=TH23 dir=in}
L 4 -100 -160 -80 -160 {}
T {TH24} -75 -166 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=TH24 dir=in}
L 4 -100 -140 -80 -140 {}
T {TH25} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=TH25 dir=in}
L 4 -100 -120 -80 -120 {}
T {TH26} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=TH26 dir=in}
L 4 -100 -100 -80 -100 {}
T {TH27} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=TH27 dir=in}
L 4 -100 -80 -80 -80 {}
T {TH28} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=TH28 dir=in}
L 4 -100 -60 -80 -60 {}
T {TH29} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=TH29 dir=in}
L 4 -100 -40 -80 -40 {}
T {TH30} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TH30 dir=in}
L 4 -100 -20 -80 -20 {}
T {TH31} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TH31 dir=in}
L 4 -100 0 -80 0 {}
T {THB1} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=THB1 dir=in}
L 4 -100 20 -80 20 {}
T {THB2} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=THB2 dir=in}
L 4 -100 40 -80 40 {}
T {THB3} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=THB3 dir=in}
L 4 -100 60 -80 60 {}
T {THB4} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=THB4 dir=in}
L 4 -100 80 -80 80 {}
T {THB5} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=THB5 dir=in}
L 4 -100 100 -80 100 {}
T {THB6} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=THB6 dir=in}
L 4 -100 120 -80 120 {}
T {THB7} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=THB7 dir=in}
L 4 -100 140 -80 140 {}
T {THB8} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=THB8 dir=in}
L 4 -100 160 -80 160 {}
T {THB9} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=THB9 dir=in}
L 4 -100 180 -80 180 {}
T {THB10} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=THB10 dir=in}
L 4 -100 200 -80 200 {}
T {THB11} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=THB11 dir=in}
L 4 -100 220 -80 220 {}
T {THB12} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=THB12 dir=in}
L 4 -100 240 -80 240 {}
T {THB13} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=THB13 dir=in}
L 4 -100 260 -80 260 {}
T {THB14} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=THB14 dir=in}
L 4 -100 280 -80 280 {}
T {THB15} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=THB15 dir=in}
L 4 -100 300 -80 300 {}
T {THB16} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=THB16 dir=in}
L 4 -100 320 -80 320 {}
T {THB17} -75 314 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=THB17 dir=in}
L 4 -100 340 -80 340 {}
T {THB18} -75 334 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=THB18 dir=in}
L 4 -100 360 -80 360 {}
T {THB19} -75 354 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=THB19 dir=in}
L 4 -100 380 -80 380 {}
T {THB20} -75 374 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=THB20 dir=in}
L 4 -100 400 -80 400 {}
T {THB21} -75 394 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=THB21 dir=in}
L 4 -100 420 -80 420 {}
T {THB22} -75 414 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=THB22 dir=in}
L 4 -100 440 -80 440 {}
T {THB23} -75 434 0 0 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=THB23 dir=in}
L 4 -100 460 -80 460 {}
T {THB24} -75 454 0 0 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=THB24 dir=in}
L 4 -100 480 -80 480 {}
T {THB25} -75 474 0 0 0.15 0.15 {}
B 5 -102.5 477.5 -97.5 482.5 {name=THB25 dir=in}
L 4 -100 500 -80 500 {}
T {THB26} -75 494 0 0 0.15 0.15 {}
B 5 -102.5 497.5 -97.5 502.5 {name=THB26 dir=in}
L 4 -100 520 -80 520 {}
T {THB27} -75 514 0 0 0.15 0.15 {}
B 5 -102.5 517.5 -97.5 522.5 {name=THB27 dir=in}
L 4 -100 540 -80 540 {}
T {THB28} -75 534 0 0 0.15 0.15 {}
B 5 -102.5 537.5 -97.5 542.5 {name=THB28 dir=in}
L 4 -100 560 -80 560 {}
T {THB29} -75 554 0 0 0.15 0.15 {}
B 5 -102.5 557.5 -97.5 562.5 {name=THB29 dir=in}
L 4 -100 580 -80 580 {}
T {THB30} -75 574 0 0 0.15 0.15 {}
B 5 -102.5 577.5 -97.5 582.5 {name=THB30 dir=in}
L 4 -100 600 -80 600 {}
T {THB31} -75 594 0 0 0.15 0.15 {}
B 5 -102.5 597.5 -97.5 602.5 {name=THB31 dir=in}
L 4 100 -40 80 -40 {}
T {OUTP} 75 -48 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=inout}
L 4 100 0 80 0 {}
T {OUTN} 75 -8 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTN dir=inout}
L 4 100 40 80 40 {}
T {NBIAS} 75 32 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=NBIAS dir=inout}
L 4 0 -660 0 -640 {}
T {VDD} 5 -635 0 0 0.2 0.2 {}
B 5 -2.5 -662.5 2.5 -657.5 {name=VDD dir=inout}
L 4 0 660 0 640 {}
T {VSS} 5 620 0 0 0.2 0.2 {}
B 5 -2.5 657.5 2.5 662.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -660 0 0 0.2 0.2 {}
