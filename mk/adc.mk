# ==============================================================================
# adc.mk : whole-converter runs outside CI
# ==============================================================================

ADC_OUT := build/adc

.PHONY: adc-mismatch

# ------------------------------------------------------------------------------
# Port trim and six levels on two mismatch samples
# ------------------------------------------------------------------------------

adc-mismatch: all
	$(SIGNOFF) sim $(CONFIG) adc_mismatch --corner tt --samples 2 -j 2 \
	  --out $(ADC_OUT)/mismatch
