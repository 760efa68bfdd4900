* ==============================================================================
* alder_comparator_decoded.spice : comparator behind its trim decoder
* ==============================================================================
* The comparator as the converter sees it, with the five TRIM pins in. The
* decoder's level comes from build/cosim, which make writes.

.subckt alder_comparator_decoded TOPP TOPN LCK T4 T3 T2 T1 T0 COMP VDD VSS

XDEC T4 T3 T2 T1 T0
+ TH31 TH30 TH29 TH28 TH27 TH26 TH25 TH24 TH23 TH22 TH21 TH20 TH19 TH18 TH17 TH16
+ TH15 TH14 TH13 TH12 TH11 TH10 TH9 TH8 TH7 TH6 TH5 TH4 TH3 TH2 TH1
+ THB31 THB30 THB29 THB28 THB27 THB26 THB25 THB24 THB23 THB22 THB21 THB20 THB19 THB18 THB17 THB16
+ THB15 THB14 THB13 THB12 THB11 THB10 THB9 THB8 THB7 THB6 THB5 THB4 THB3 THB2 THB1
+ VDD VSS alder_trim_decoder

XCMP TOPP TOPN LCK
+ TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16
+ TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30 TH31
+ THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16
+ THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30 THB31
+ COMP VDD VSS alder_comparator

.ends alder_comparator_decoded
