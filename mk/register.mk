# ==============================================================================
# register.mk : register benches and its co-simulation library
# ==============================================================================

REGISTER_RTL := rtl/alder_sar_slice.sv rtl/alder_sequencer.sv rtl/alder_logic.sv \
                rtl/alder_sar.sv
COSIM_RTL    := rtl/alder_sar_cosim.sv $(REGISTER_RTL)
COSIM_WORK   := build/cosim/work
COSIM_LIB    := build/cosim/alder_sar_cosim.so
DECODER      := build/cosim/alder_trim_decoder.spice

.PHONY: cosim cosim-smoke logic flow

# ------------------------------------------------------------------------------
# Co-simulation library
# ------------------------------------------------------------------------------
# vlnggen exits 0 on a failed build and, with only .sv sources, leaves the
# library as ./.so in its working folder, so the folder is wiped first and the
# library is renamed. Its port headers are checked against the wrapper's two
# vectors, because d_cosim takes the bits in the order of those headers.

cosim: $(COSIM_LIB) $(DECODER)

$(COSIM_LIB): $(COSIM_RTL) mk/register.mk
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice vlnggen $(abspath $(COSIM_RTL)) >vlnggen.log 2>&1
	@test -f $(COSIM_WORK)/.so || { tail -30 $(COSIM_WORK)/vlnggen.log; \
	  echo "vlnggen wrote no library"; exit 1; }
	@grep -c VL_DATA $(COSIM_WORK)/_obj_dir/inputs.h | grep -qx 1 && \
	  grep -qx 'VL_DATA(8,stimulus,2,0)' $(COSIM_WORK)/_obj_dir/inputs.h && \
	  grep -c VL_DATA $(COSIM_WORK)/_obj_dir/outputs.h | grep -qx 1 && \
	  grep -qx 'VL_DATA(,response,21,0)' $(COSIM_WORK)/_obj_dir/outputs.h || \
	  { cat $(COSIM_WORK)/_obj_dir/inputs.h $(COSIM_WORK)/_obj_dir/outputs.h; \
	    echo "unexpected d_cosim ports"; exit 1; }
	mv $(COSIM_WORK)/.so $@

# ------------------------------------------------------------------------------
# Trim decoder
# ------------------------------------------------------------------------------
# The benches simulate the synthesised decoder as XSPICE gates (see
# tools/gen_decoder.py for why not through d_cosim).

$(DECODER): rtl/alder_trim_decoder.sv flow/decoder.ys tools/gen_decoder.py | setup
	@mkdir -p $(@D)
	yosys -q -s flow/decoder.ys >$(@D)/decoder.log 2>&1 || { cat $(@D)/decoder.log; exit 1; }
	$(PYTHON) tools/gen_decoder.py build/cosim/alder_trim_decoder.json -o $@

cosim-smoke: $(COSIM_LIB)
	mkdir -p build/cosim/smoke
	cd build/cosim/smoke && ngspice -b $(abspath benches/cosim_smoke.sp) >smoke.log 2>&1
	@grep '^code\|^smoke' build/cosim/smoke/smoke.log
	@grep -qx 'smoke test: 0 wrong codes' build/cosim/smoke/smoke.log

# ------------------------------------------------------------------------------
# Logic benches
# ------------------------------------------------------------------------------

logic:
	SIGNOFF_DIR=$(abspath build/logic) $(PYTHON) benches/logic.py

# ------------------------------------------------------------------------------
# Routed register
# ------------------------------------------------------------------------------

flow:
	rm -rf build/flow
	SIGNOFF_DIR=$(abspath build/flow) $(PYTHON) benches/flow.py
