* ==============================================================================
* alder_adc.spice : analog top of the ALDER ADC
* ==============================================================================
* The register is synthesised logic. Its lines enter here as SAMPLE_L and
* B9_L .. B0_L and leave as COMP_L, each through a kit buffer, so the switches
* see the edges of real cells and VDD carries their current.
*
* Wire load estimate: 20 fF on every register line that crosses the array and
* 5 fF on local nets. The switched control nets inside the DAC sides and the
* comparator nodes carry their own estimates.

.subckt alder_adc VINP VINN VREF VCM CLK SAMPLE_L
+ B9_L B8_L B7_L B6_L B5_L B4_L B3_L B2_L B1_L B0_L
+ T4 T3 T2 T1 T0 COMP_L VDD VSS

* ------------------------------------------------------------------------------
* Register line buffers
* ------------------------------------------------------------------------------

XBS  SAMPLE SAMPLE_L VDD VSS sg13g2_buf_2
XB9  B9 B9_L VDD VSS sg13g2_buf_2
XB8  B8 B8_L VDD VSS sg13g2_buf_2
XB7  B7 B7_L VDD VSS sg13g2_buf_2
XB6  B6 B6_L VDD VSS sg13g2_buf_2
XB5  B5 B5_L VDD VSS sg13g2_buf_2
XB4  B4 B4_L VDD VSS sg13g2_buf_2
XB3  B3 B3_L VDD VSS sg13g2_buf_2
XB2  B2 B2_L VDD VSS sg13g2_buf_2
XB1  B1 B1_L VDD VSS sg13g2_buf_2
XB0  B0 B0_L VDD VSS sg13g2_buf_2
CWS  SAMPLE VSS 20f
CW9  B9 VSS 20f
CW8  B8 VSS 20f
CW7  B7 VSS 20f
CW6  B6 VSS 20f
CW5  B5 VSS 20f
CW4  B4 VSS 20f
CW3  B3 VSS 20f
CW2  B2 VSS 20f
CW1  B1 VSS 20f
CW0  B0 VSS 20f

* ------------------------------------------------------------------------------
* P-side code inversion
* ------------------------------------------------------------------------------
* P drivers put VREF on a bottom plate when the bit is 1, N drivers when it
* is 0. Both drivers are inverting, so only the P side needs this stage.

XIP9 DP9 B9 VDD VSS sg13g2_inv_2
XIP8 DP8 B8 VDD VSS sg13g2_inv_2
XIP7 DP7 B7 VDD VSS sg13g2_inv_2
XIP6 DP6 B6 VDD VSS sg13g2_inv_2
XIP5 DP5 B5 VDD VSS sg13g2_inv_2
XIP4 DP4 B4 VDD VSS sg13g2_inv_2
XIP3 DP3 B3 VDD VSS sg13g2_inv_2
XIP2 DP2 B2 VDD VSS sg13g2_inv_2
XIP1 DP1 B1 VDD VSS sg13g2_inv_2
XIP0 DP0 B0 VDD VSS sg13g2_inv_2

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------

XCLK CLK SAMPLE LCK TS BS BSB EN ENB VDD VSS alder_clkgen

* ------------------------------------------------------------------------------
* DAC sides
* ------------------------------------------------------------------------------

XDACP VINP TOPP DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ TS BS BSB EN ENB VCM VREF VDD VSS alder_dac_side
XDACN VINN TOPN B9 B8 B7 B6 B5 B4 B3 B2 B1 B0
+ TS BS BSB EN ENB VCM VREF VDD VSS alder_dac_side

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

XCMP TOPP TOPN LCK T4 T3 T2 T1 T0 COMP VDD VSS alder_comparator_decoded
XBC  COMP_L COMP VDD VSS sg13g2_buf_2
CWC  COMP VSS 5f
CWL  COMP_L VSS 20f

.ends alder_adc
