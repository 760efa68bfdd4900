* ==============================================================================
* alder_comparator.spice : preamplifier, trim and latch
* ==============================================================================
* COMP is 1 when TOPN is above TOPP. The threshold on TOPN - TOPP is the native
* offset plus (code - 15.5) trim steps, so a higher trim code raises it. The
* trim takes the decoder's thermometer lines, TH[k] high for every code from k
* up, and their complements.

.subckt alder_comparator TOPP TOPN LCK
+ TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16
+ TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30 TH31
+ THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16
+ THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30 THB31
+ COMP VDD VSS

* ------------------------------------------------------------------------------
* Preamplifier and trim
* ------------------------------------------------------------------------------
* The preamp's INP is TOPN, so its OUTP rises when TOPN is above TOPP.
XPRE   TOPN TOPP OUTP OUTN NBIAS VDD VSS             alder_preamp
XTRIM
+ TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16
+ TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30 TH31
+ THB1 THB2 THB3 THB4 THB5 THB6 THB7 THB8 THB9 THB10 THB11 THB12 THB13 THB14 THB15 THB16
+ THB17 THB18 THB19 THB20 THB21 THB22 THB23 THB24 THB25 THB26 THB27 THB28 THB29 THB30 THB31
+ OUTP OUTN NBIAS VDD VSS alder_trim

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
XLATCH OUTP OUTN LCK COMP VDD VSS                    alder_latch

.ends alder_comparator
