# ==============================================================================
# model.mk : records of the conversion model too long for CI
# ==============================================================================
# Each runs the model bench through signoff sim, so its parameters come from
# block simulations of the same run. Results stay under build/signoff/.

.PHONY: model-records model-seeds

# SNDR over input frequency and a code-density run at the three corners
model-records: all
	$(SIGNOFF) sim $(CONFIG) model_records --corner tt,slow,fast

# SNDR over 300 capacitor and device draws at the typical corner
model-seeds: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 300
