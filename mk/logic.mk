# bacsub control logic

LOGIC_TOP := bacsub_ctrl
LOGIC_OUT := build/rtl
LOGIC_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_NETLISTS := $(LOGIC_OUT)/$(LOGIC_TOP).sp $(LOGIC_OUT)/$(LOGIC_TOP).v

.PHONY: ctrl ctrl-test logic-tools

# Synthesize the control logic to kit stdcells
ctrl: $(LOGIC_NETLISTS)

$(LOGIC_NETLISTS) &: rtl/$(LOGIC_TOP).sv flow/synth.tcl flow/latch_pair.v | logic-tools
	@mkdir -p $(LOGIC_OUT)
	TMPDIR=/tmp yosys -q -l $(LOGIC_OUT)/synth.log -c flow/synth.tcl

# Stop early without the tools or the kit
logic-tools:
	@command -v yosys > /dev/null || { echo "ctrl: yosys not found on PATH" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "ctrl: PDK_ROOT is not set" >&2; exit 1; }
	@test -f $(LOGIC_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib || \
		{ echo "ctrl: no sg13g2_stdcell Liberty under $(LOGIC_KIT)/lib" >&2; exit 1; }
	@test -f $(LOGIC_KIT)/spice/sg13g2_stdcell.spice || \
		{ echo "ctrl: no sg13g2_stdcell SPICE under $(LOGIC_KIT)/spice" >&2; exit 1; }

# Run the logic's tests
ctrl-test: ctrl
	python3 -m pytest -q tests/test_ctrl_rtl.py tests/test_ctrl_netlist.py
