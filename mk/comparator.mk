# ==============================================================================
# comparator.mk : comparator review benches and trim tests
# ==============================================================================

COMPARATOR_OUT   := build/comparator
# The benches simulate the drawn comparator's extraction, which signoff makes
# from the GDS and checks against these schematics.
COMPARATOR_CELLS := $(addprefix build/schematic/,alder_preamp.spice alder_trim.spice alder_latch.spice) \
                    build/layout/alder_comparator.gds

.PHONY: comparator-review comparator-preamp comparator-latch comparator-test

comparator-review: comparator-preamp comparator-latch

# ------------------------------------------------------------------------------
# Preamp gain against VCM, headroom and output common mode
# ------------------------------------------------------------------------------

comparator-preamp: $(COMPARATOR_CELLS)
	$(SIGNOFF) sim $(CONFIG) preamp_vcm --corner slow \
	  --out $(COMPARATOR_OUT)/preamp_vcm_slow
	$(SIGNOFF) sim $(CONFIG) preamp_vcm --corner tt \
	  --out $(COMPARATOR_OUT)/preamp_vcm_tt
	$(SIGNOFF) sim $(CONFIG) preamp_vcm --corner fast \
	  --out $(COMPARATOR_OUT)/preamp_vcm_fast

# ------------------------------------------------------------------------------
# Latch across input common modes, 20 seeds
# ------------------------------------------------------------------------------

comparator-latch: $(COMPARATOR_CELLS)
	$(SIGNOFF) sim $(CONFIG) latch_cm --corner tt --samples 20 \
	  --out $(COMPARATOR_OUT)/latch_cm_tt
	$(SIGNOFF) sim $(CONFIG) latch_cm --corner slow --samples 20 \
	  --out $(COMPARATOR_OUT)/latch_cm_slow
	$(SIGNOFF) sim $(CONFIG) latch_cm --corner fast --samples 20 \
	  --out $(COMPARATOR_OUT)/latch_cm_fast

# ------------------------------------------------------------------------------
# Trim procedure
# ------------------------------------------------------------------------------

comparator-test:
	$(PYTHON) -m pytest -q tests/test_trim.py
