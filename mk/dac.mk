# ==============================================================================
# dac.mk : DAC side and clock generator targets
# ==============================================================================

DAC_OUT   := build/dac
DAC_CELLS := $(addprefix build/schematic/,alder_tgate.spice alder_driver.spice \
               alder_topsw.spice alder_clkgen.spice)

.PHONY: dac-cdac dac-benches dac-tgate-tau dac-sample-step dac-topsw-leak \
        dac-topsw-leak-low dac-clkgen-overlap dac-driver-settle

# ------------------------------------------------------------------------------
# Generated array
# ------------------------------------------------------------------------------

spice/alder_cdac.spice: tools/gen_cdac.py | setup
	$(PYTHON) tools/gen_cdac.py -o $@

dac-cdac: spice/alder_cdac.spice

# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------
# Each target runs one bench at the corners its finding names. Separate output
# folders let two of them run at once.

dac-benches: dac-tgate-tau dac-sample-step dac-topsw-leak dac-topsw-leak-low \
             dac-clkgen-overlap dac-driver-settle

dac-tgate-tau: $(DAC_CELLS)
	$(SIGNOFF) sim $(CONFIG) tgate_tau --corner slow --out $(DAC_OUT)/tgate_tau

dac-sample-step: $(DAC_CELLS) spice/alder_cdac.spice
	$(SIGNOFF) sim $(CONFIG) sample_step --corner slow --out $(DAC_OUT)/sample_step

dac-topsw-leak: $(DAC_CELLS)
	$(SIGNOFF) sim $(CONFIG) topsw_leak --corner fast --out $(DAC_OUT)/topsw_leak

dac-topsw-leak-low: $(DAC_CELLS)
	$(SIGNOFF) sim $(CONFIG) topsw_leak --corner fast --at vdd=1.08 \
	  --out $(DAC_OUT)/topsw_leak_low

dac-clkgen-overlap: $(DAC_CELLS) spice/alder_cdac.spice
	$(SIGNOFF) sim $(CONFIG) clkgen_overlap --corner tt --out $(DAC_OUT)/clkgen_tt
	$(SIGNOFF) sim $(CONFIG) clkgen_overlap --corner slow --out $(DAC_OUT)/clkgen_slow

dac-driver-settle: $(DAC_CELLS) spice/alder_cdac.spice
	$(SIGNOFF) sim $(CONFIG) driver_settle --corner slow --out $(DAC_OUT)/driver_settle
