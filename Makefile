PYTHON ?= .venv/bin/python
CORNER ?= tt_1v20_27
CONFIG := signoff/isegain.toml

.PHONY: all rtl gmid plots sim sim60 code-sweep code-sweep-plot cal-sweep core model test clean

all: rtl

# LOGIC
build/rtl/cal_fsm_cosim.vvp: rtl/cal_fsm.sv benches/cosim/cal_fsm_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

rtl: build/rtl/cal_fsm_cosim.vvp

# DEVICE TABLES
gmid:
	$(PYTHON) -m isegain.gmid --out build/gmid

plots:
	$(PYTHON) -m isegain.gmid --out build/gmid --plot doc/gmid.png

# WHOLE STAGE
sim: rtl
	signoff sim $(CONFIG) stage300 --corner $(CORNER)

sim60: rtl
	signoff sim $(CONFIG) stage60 --corner $(CORNER)

# ONE BENCH AT ONE CORNER
sim-%: rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

# FORCED-CODE SWEEP
# The stage at forced codes side by side (ISEGAIN_JOBS at once, one thread each), recorded in doc/code_sweep/.
SWEEP_RUN := build/signoff/code_sweep.sim.code_sweep/spec/code_sweep/$(CORNER)
code-sweep: rtl
	signoff sim signoff/code_sweep.toml code_sweep --corner $(CORNER) --samples 0
	mkdir -p doc/code_sweep
	{ echo "# written by make code-sweep CORNER=$(CORNER) on $$(date -u +%F), schematic"; \
	  cat $(SWEEP_RUN)/code_sweep.csv; } > doc/code_sweep/$(CORNER).csv

code-sweep-plot:
	$(PYTHON) -m isegain.plot_code_sweep --records doc/code_sweep --out doc/code_sweep.png

# NOT BUILT YET
cal-sweep core model:
	@echo "make $@: not built yet; see the rows model, model_cal and ota_core_layout in signoff/pending" >&2
	@exit 1

# TESTS
test: rtl
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG)

clean:
	rm -rf build
