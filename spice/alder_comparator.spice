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
* COMP, until the cell is drawn and extracted. They are kit MIM capacitors to
* VSS so that no ideal element sits inside the block.
XCWP   OUTP  VSS cap_cmim w=1.7u l=1.7u m=1          ; 4.6 fF
XCWN   OUTN  VSS cap_cmim w=1.7u l=1.7u m=1          ; 4.6 fF
XCWB   NBIAS VSS cap_cmim w=1.1u l=1.1u m=1          ; 2.0 fF
XCWC   COMP  VSS cap_cmim w=1.1u l=1.1u m=1          ; 2.0 fF

.ends alder_comparator
