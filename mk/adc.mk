# ==============================================================================
# adc.mk : whole-ADC runs while designing
# ==============================================================================
# The trim through the ADC's ports on the two mismatch samples of its row,
# each decision a whole-ADC run.

ADC_OUT := build/adc

.PHONY: adc-port-trim

adc-port-trim: netlists cosim spice/alder_cdac.spice
	$(SIGNOFF) sim $(CONFIG) adc_trim --corner tt --samples 2 -j 2 \
	  --out $(ADC_OUT)/adc_trim
