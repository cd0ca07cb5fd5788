# bacsub: 2 kb 8T SRAM macro for IHP SG13G2 at 0.45 V

CONFIG := signoff/bacsub.toml
# every configuration that CI signs off: the macro's rows, and the drawn slice alone
CONFIGS := signoff/bacsub_slice.toml $(CONFIG)
JOBS ?= $(shell nproc)
KIT = $(PDK_ROOT)/ihp-sg13g2
LAYOUT = build/layout/bacsub_slice.gds
PYTHON_EXE ?= python3

.PHONY: all macro test pytest signoff layout layout-png currents crossings crossings-summary patterns-stops power-reads sheet-runs plots tools clean

# Run the whole macro at typical: calibrate, write, read
all: macro

include mk/logic.mk
include mk/devices.mk

macro: tools ctrl
	@echo "macro: calibrate, write and read rows 0 and 127 at tt, 0.45 V (about 5 minutes)"
	@signoff sim $(CONFIG) macro --corner tt > build/macro.out 2>&1 || { cat build/macro.out; exit 1; }
	@python3 measure/macro_summary.py build/signoff/bacsub.sim.macro/spec/macro/tt/run.log

# Pass the tests: measurement scripts, logic, every check of the configuration
test: tools ctrl pytest signoff

pytest:
	python3 -m pytest -q tests

# Run every configuration (the limits files are included by them); a configuration in
# signoff/ that CONFIGS leaves out stops the target
signoff: layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		case " $(CONFIGS) " in *" $$config "*) ;; \
		*) echo "signoff: $$config is not in CONFIGS" >&2; exit 1;; esac; \
	done
	@status=0; for config in $(CONFIGS); do \
		echo "signoff: $$config"; signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

# Draw the slice's layout
layout:
	python3 layout/bacsub_slice.py $(LAYOUT)

# Redraw the committed picture of the slice
layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) docs/slice_layout.png

# Print the currents table at every corner and both supply ends
currents: tools
	signoff sim $(CONFIG) currents --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.45,0.55

# Run each block's shortest bench at the range's crossings, outside CI
CROSSINGS := snm write decode wdrv linedrv regs currents margin calib

# A failed run is kept and listed, so the loop goes on to the next bench.
crossings: tools ctrl
	@mkdir -p build/crossings
	@for bench in $(CROSSINGS); do \
		echo "crossings: $$bench at ss_cold and ff_hot, 0.45 and 0.55 V"; \
		signoff sim -j 2 $(CONFIG) $$bench --corner ss_cold,ff_hot --at vdd=0.45,0.55 \
			--samples 0 --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 \
			|| echo "crossings: $$bench: signoff sim failed, see build/crossings/$$bench.log"; \
	done
	@$(MAKE) --no-print-directory crossings-summary

# Gather every figure of the crossing runs into one table
crossings-summary:
	python3 measure/crossings.py build/crossings $(CROSSINGS) > build/crossings/summary.md
	@cat build/crossings/summary.md

# Run 20 us of reads with checkerboard stored at tt, outside CI (about 8 minutes of a core)
power-reads: tools ctrl layout
	signoff sim -j 1 $(CONFIG) power_reads --corner tt --out build/power_reads

# Run the patterns cases that stop in ngspice-45 in CI (a NaN iterate that every retry
# starts from) on a copy of the deck with the 50 ns step cap under which they finished
# before, outside CI; docs/stops.md records the results
STOPS := build/stops

patterns-stops: tools ctrl layout
	@mkdir -p $(STOPS)
	sed 's/^  tran 5n $$&t_stop 0 10n$$/  tran 5n $$\&t_stop 0 50n/' benches/patterns.sp > $(STOPS)/patterns.sp
	@grep -q 't_stop 0 50n' $(STOPS)/patterns.sp || { echo "patterns-stops: the deck's tran line has moved" >&2; exit 1; }
	sed 's#"benches/patterns.sp"#"$(STOPS)/patterns.sp"#' $(CONFIG) > $(STOPS)/bacsub.toml
	@status=0; \
	signoff sim -j 1 $(STOPS)/bacsub.toml patterns --corner ff_hot --at vdd=0.45 \
		--samples 0 --out $(STOPS)/ff045 > $(STOPS)/ff045.log 2>&1 || status=1; \
	cat $(STOPS)/ff045.log; exit $$status

# Run the benches that the datasheet's plots read, outside CI: two chains of one
# simulation each, about 45 minutes; a failed run is listed and its chain goes on
SHEET := build/sheet
comma := ,
sheet_run = signoff sim -j 1 $(CONFIG) $(2) --out $(SHEET)/$(1) > $(SHEET)/$(1).log 2>&1 \
	|| echo "sheet-runs: $(1) failed, see $(SHEET)/$(1).log"

sheet-runs: tools ctrl layout
	@mkdir -p $(SHEET)
	@( $(call sheet_run,access_ss_cold,access --corner ss_cold); \
	  $(call sheet_run,access_tt,access --corner tt --at vdd=0.45$(comma)0.5); \
	  $(call sheet_run,margin_ss_cold,margin --corner ss_cold --samples 0); \
	  $(call sheet_run,margin_ff_hot_seeds,margin --corner ff_hot --samples 20); \
	  $(call sheet_run,calib_corners_a,calib --corner ss_cold$(comma)ff_hot) ) & first=$$!; \
	( $(call sheet_run,snm_fs_hot,snm --corner fs_hot); \
	  $(call sheet_run,power_tt,power --corner tt --at vdd=0.45$(comma)0.5$(comma)0.52$(comma)0.54); \
	  $(call sheet_run,calib_tt,calib --corner tt --at temp=0$(comma)27$(comma)70); \
	  $(call sheet_run,calib_corners_b,calib --corner sf_cold$(comma)fs_hot) ) & second=$$!; \
	wait $$first; wait $$second

# Redraw the datasheet's plots from the runs of sheet-runs (needs matplotlib)
plots:
	python3 doc/plots.py $(SHEET) --out doc

# Stop early without the kit or a tool
# Run the model bench at every corner, then the model's full-array patterns with each
# corner's parameters (about 10 minutes on five cores); writes docs/model.md
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
model-patterns: tools ctrl layout
	@mkdir -p build/model
	@pids=""; for corner in $(MODEL_CORNERS); do \
		echo "model-patterns: model bench at $$corner"; \
		signoff sim -j 1 $(CONFIG) model --corner $$corner --out build/model/$$corner \
			> build/model/$$corner.out 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	[ $$status -eq 0 ] || { echo "model-patterns: a model bench run failed, see build/model/*.out" >&2; exit 1; }
	python3 model/patterns.py build/model docs/model.md

tools:
	@test -n "$(PDK_ROOT)" || { echo "bacsub: PDK_ROOT is not set" >&2; exit 1; }
	@test -d $(KIT)/libs.tech/ngspice || { echo "bacsub: no ihp-sg13g2 kit under $(PDK_ROOT)" >&2; exit 1; }
	@for tool in signoff ngspice yosys iverilog python3; do \
		command -v $$tool > /dev/null || { echo "bacsub: $$tool not found on PATH" >&2; exit 1; }; \
	done
	@mkdir -p build

clean:
	rm -rf build
