# ==============================================================================
# Makefile : builds, tests and signs off the ALDER ADC
# ==============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/alder.toml
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/schematic/%.spice)

.PHONY: all netlists test signoff clean
all: netlists cosim spice/alder_cdac.spice layout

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

# The configurations run side by side, each on its own share of the cores:
# the port trim two (its two samples, the longest single-thread runs, start
# at once), the comparator and the crossings one each, and the converter all
# but two, so the four overlap on two cores until the short ones end. Each
# log is printed whole when all have ended, with the CPU and wall time of its
# configuration (GNU time), and make fails if any configuration failed.

TIME  := /usr/bin/time
CORES ?= $(shell nproc)
ALDER_CORES := $(shell cores=$(CORES); echo $$(( cores > 3 ? cores - 2 : 1 )))
PORTS_CORES := $(shell cores=$(CORES); echo $$(( cores > 3 ? 2 : 1 )))

signoff: all
	@test -x $(TIME) || { echo "missing $(TIME) (GNU time)"; exit 1; }
	@mkdir -p build/logs; pids=""; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in alder) cores=$(ALDER_CORES) ;; alder_ports) cores=$(PORTS_CORES) ;; *) cores=1 ;; esac; \
	  $(TIME) -f "$$name: %U s user, %S s system, %e s wall" -o build/logs/$$name.time \
	    $(SIGNOFF) run -j $$cores $$config >build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	for config in $(CONFIGS); do tail -n 1 build/logs/$$(basename $$config .toml).time; done; \
	exit $$status

check: setup test pending signoff

# ------------------------------------------------------------------------------
# Set-up and the six levels
# ------------------------------------------------------------------------------

.PHONY: setup six-levels
# Debian's own python3 refuses pip outside a virtual environment (PEP 668), so
# pytest and every Python bench run from one under build/.

setup: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	@mkdir -p build
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

six-levels: setup all
	$(SIGNOFF) sim $(CONFIG) adc --corner tt

clean:
	rm -rf build
