* ==============================================================================
* alder_comparator_decoded.spice : comparator behind its trim decoder
* ==============================================================================
* The comparator as the converter sees it, with the five TRIM pins in. The
* decoder's level and its line drivers come from build/cosim, which make
* writes.

.subckt alder_comparator_decoded TOPP TOPN LCK T4 T3 T2 T1 T0 COMP VDD VSS

* ------------------------------------------------------------------------------
* Decoder and line drivers
* ------------------------------------------------------------------------------
* The decoder's XSPICE bridges drive only the kit inverters of XDTH and
* XDTHB, which drive the trim switches. Each bank inverts the lines of the
* other polarity, DTHB into TH and DTH into THB.

XDEC T4 T3 T2 T1 T0
+ DTH31 DTH30 DTH29 DTH28 DTH27 DTH26 DTH25 DTH24 DTH23 DTH22 DTH21 DTH20 DTH19 DTH18 DTH17 DTH16
+ DTH15 DTH14 DTH13 DTH12 DTH11 DTH10 DTH9 DTH8 DTH7 DTH6 DTH5 DTH4 DTH3 DTH2 DTH1
+ DTHB31 DTHB30 DTHB29 DTHB28 DTHB27 DTHB26 DTHB25 DTHB24 DTHB23 DTHB22 DTHB21 DTHB20 DTHB19 DTHB18 DTHB17 DTHB16
+ DTHB15 DTHB14 DTHB13 DTHB12 DTHB11 DTHB10 DTHB9 DTHB8 DTHB7 DTHB6 DTHB5 DTHB4 DTHB3 DTHB2 DTHB1
+ VDD VSS alder_trim_decoder

XDTH
+ DTHB1 DTHB2 DTHB3 DTHB4 DTHB5 DTHB6 DTHB7 DTHB8 DTHB9 DTHB10 DTHB11 DTHB12 DTHB13 DTHB14 DTHB15 DTHB16
+ DTHB17 DTHB18 DTHB19 DTHB20 DTHB21 DTHB22 DTHB23 DTHB24 DTHB25 DTHB26 DTHB27 DTHB28 DTHB29 DTHB30 DTHB31
+ TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16
+ TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30 TH31
+ VDD VSS alder_trim_drivers
XDTHB
+ DTH1 DTH2 DTH3 DTH4 DTH5 DTH6 DTH7 DTH8 DTH9 DTH10 DTH11 DTH12 DTH13 DTH14 DTH15 DTH16
+ DTH17 DTH18 DTH19 DTH20 DTH21 DTH22 DTH23 DTH24 DTH25 DTH26 DTH27 DTH28 DTH29 DTH30 DTH31
+ THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16
+ THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30 THB31
+ VDD VSS alder_trim_drivers

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

XCMP TOPP TOPN LCK
+ TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16
+ TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30 TH31
+ THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16
+ THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30 THB31
+ COMP VDD VSS alder_comparator

.ends alder_comparator_decoded
