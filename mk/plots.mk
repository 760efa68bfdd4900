# ==============================================================================
# plots.mk : datasheet plots and results table
# ==============================================================================

PLOTS_OUT      := build/plots
PLOT_CONFIG    ?= $(CONFIG)
TRIM_OUT       := $(PLOTS_OUT)/trim_shift
ADC_OUT        := $(PLOTS_OUT)/adc
ADC_DAT        ?= $(ADC_OUT)/spec/adc/tt/adc.dat
MODEL_OUT      := $(PLOTS_OUT)/model
RESULTS_RUN    ?= build/signoff/alder
RESULTS_CONFIG ?= $(CONFIG)
PORTS_RUN      ?= build/signoff/alder_ports
PORTS_CONFIG   ?= signoff/alder_ports.toml
RESULTS_ROOT   ?= .
RUN_NAME       ?=

.PHONY: plots plot-trim plot-conversion plot-model results-table

plots: plot-trim plot-conversion plot-model

# ------------------------------------------------------------------------------
# Trim shift per code
# ------------------------------------------------------------------------------
# One DC sweep of preamp and trim on the extracted comparator at each
# corner's process, about 13 s for the three.

plot-trim: setup all
	$(SIGNOFF) sim $(PLOT_CONFIG) trim_shift --corner tt,slow,fast -j 1 --out $(TRIM_OUT)
	$(PYTHON) tools/plot_trim.py $(TRIM_OUT)/spec/trim_shift doc/alder_trim_shift.png

# ------------------------------------------------------------------------------
# One conversion
# ------------------------------------------------------------------------------
# Without ADC_DAT the whole-ADC bench runs once at tt, about 5 CPU-minutes.

plot-conversion: $(ADC_DAT) | setup
	$(PYTHON) tools/plot_conversion.py $(ADC_DAT) doc/alder_conversion.png

$(ADC_OUT)/spec/adc/tt/adc.dat: | setup all
	$(SIGNOFF) sim $(CONFIG) adc --corner tt -j 1 --out $(ADC_OUT)

# ------------------------------------------------------------------------------
# Model spectrum and linearity
# ------------------------------------------------------------------------------
# The model bench at the three corners and 20 samples, as the sndr row runs
# it (about 5 CPU-minutes), and the plots of its lowest SNDR.

plot-model: setup all
	rm -rf $(MODEL_OUT)
	$(SIGNOFF) sim $(PLOT_CONFIG) model --corner tt,slow,fast --out $(MODEL_OUT)
	$(PYTHON) tools/plot_model.py $(MODEL_OUT)/spec/model doc/alder_model_spectrum.png \
	  doc/alder_model_linearity.png

# ------------------------------------------------------------------------------
# Results table
# ------------------------------------------------------------------------------
# RUN_NAME names the run in the tables, for example
# make results-table RUN_NAME="clean-clone CI run of commit abc1234". A run
# made in another clone takes that clone's configurations and root, because
# their rows may differ from the checkout's. The port trim's rows have a
# table of their own, from signoff/alder_ports.toml.

results-table: | setup
	@test -n "$(RUN_NAME)" || { echo "results-table needs RUN_NAME"; exit 1; }
	$(PYTHON) tools/results_table.py $(RESULTS_RUN) --config $(RESULTS_CONFIG) \
	  --root $(RESULTS_ROOT) --run-name "$(RUN_NAME)" --out doc/results_table.rst
	$(PYTHON) tools/results_table.py $(PORTS_RUN) --config $(PORTS_CONFIG) \
	  --root $(RESULTS_ROOT) --run-name "$(RUN_NAME)" --out doc/results_ports.rst
