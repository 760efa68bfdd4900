# ==============================================================================
# adc.mk : whole-converter runs outside CI
# ==============================================================================

ADC_OUT := build/adc

.PHONY: adc-mismatch adc-extracted

# ------------------------------------------------------------------------------
# Port trim and six levels on two mismatch samples
# ------------------------------------------------------------------------------

adc-mismatch: all
	$(SIGNOFF) sim $(CONFIG) adc_mismatch --corner tt --samples 2 -j 2 \
	  --out $(ADC_OUT)/mismatch

# ------------------------------------------------------------------------------
# Six levels with the extracted comparator
# ------------------------------------------------------------------------------
# The code-error and power rows stay on the schematic comparator; this run
# shows that the drawn one converts the same levels.

adc-extracted: all
	$(SIGNOFF) sim $(CONFIG) adc_extracted --corner tt --out $(ADC_OUT)/extracted
