# ==============================================================================
# adc.mk : whole-ADC runs outside CI
# ==============================================================================
# The trim through the ADC's ports (design review S1) on the first two
# mismatch samples at the typical corner, each decision a whole-ADC run.

ADC_OUT := build/adc

.PHONY: adc-port-trim

adc-port-trim: netlists cosim spice/alder_cdac.spice
	$(SIGNOFF) sim $(CONFIG) adc_trim --corner tt --samples 2 -j 2 \
	  --out $(ADC_OUT)/adc_trim
