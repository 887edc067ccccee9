# ==============================================================================
# rtl.mk  Co-simulation object, logic benches and synthesis
# ==============================================================================

RTL_BUILD   ?= build/rtl
RTL_SOURCES := rtl/qclk_ctrl.sv rtl/qclk_regs.sv rtl/qclk_seq.sv rtl/qclk_drift.sv
RTL_PRESETS ?=
PYTHON      ?= .venv/bin/python

.PHONY: rtl rtl-bench rtl-synth

# ------------------------------------------------------------------------------
# Co-simulation object
# ------------------------------------------------------------------------------

# Rebuilt on every call, so that a new RTL_PRESETS always takes effect, e.g.
#   make rtl RTL_PRESETS="PRESET_COARSE=38 PRESET_FINE=20 PRESET_MODE_HIGH=0"
rtl:
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s qclk_cosim $(addprefix -Pqclk_cosim.,$(RTL_PRESETS)) \
	    -o $(RTL_BUILD)/qclk_cosim.vvp rtl/qclk_cosim.sv $(RTL_SOURCES)

# ------------------------------------------------------------------------------
# Benches and synthesis
# ------------------------------------------------------------------------------

rtl-bench:
	$(PYTHON) -m pytest -q tests/test_rtl.py

# The flop floor catches a block that synthesis swept away.
rtl-synth:
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES); \
	    synth -top qclk_ctrl; check -assert; \
	    select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	    select -assert-min 100 t:\$$_DFF*; stat"
