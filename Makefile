# ==============================================================================
# Makefile : builds, tests and signs off the ALDER ADC
# ==============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/alder.toml
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/schematic/%.spice)

.PHONY: all netlists test signoff clean
all: netlists cosim spice/alder_cdac.spice

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
# xschem needs a .xschem folder in HOME and undo in memory, or parallel runs
# exit 1 with no netlist.

netlists: $(NETLISTS)

build/schematic/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat $@.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

include $(wildcard mk/*.mk)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check pending
test: setup all
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: all
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

check: setup test pending signoff

# ------------------------------------------------------------------------------
# Set-up and the six levels
# ------------------------------------------------------------------------------

.PHONY: setup six-levels
setup: build/.setup
build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

six-levels: setup all
	$(SIGNOFF) sim $(CONFIG) adc --corner tt

clean:
	rm -rf build
