* ==============================================================================
* alder_comparator.spice : preamplifier, trim and latch
* ==============================================================================
* COMP is 1 when TOPN is above TOPP. The threshold on TOPN - TOPP is the native
* offset plus (code - 15.5) trim steps, so a higher trim code raises it.

.subckt alder_comparator TOPP TOPN LCK T4 T3 T2 T1 T0 COMP VDD VSS

* ------------------------------------------------------------------------------
* Preamplifier and trim
* ------------------------------------------------------------------------------
* The preamp's INP is TOPN, so its OUTP rises when TOPN is above TOPP.
XPRE   TOPN TOPP OUTP OUTN NBIAS VDD VSS             alder_preamp
XTRIM  T4 T3 T2 T1 T0 OUTP OUTN NBIAS VDD VSS        alder_trim

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
XLATCH OUTP OUTN LCK COMP VDD VSS                    alder_latch

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimated routing of about 4.6 fF on each preamp output and 2 fF on NBIAS and
* COMP, until the cell is drawn and extracted.
CWP    OUTP  VSS 4.6f
CWN    OUTN  VSS 4.6f
CWB    NBIAS VSS 2f
CWC    COMP  VSS 2f

.ends alder_comparator
