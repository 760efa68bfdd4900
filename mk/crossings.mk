# ==============================================================================
# crossings.mk : block benches at the crossing corners
# ==============================================================================

.PHONY: crossings

crossings: setup all
	$(SIGNOFF) run signoff/alder_crossings.toml
