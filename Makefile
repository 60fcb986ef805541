PYTHON ?= .venv/bin/python
CORNER ?= tt_1v20_27
CONFIG := signoff/isegain.toml

.PHONY: all rtl gmid plots sim sim60 code-sweep code-sweep-plot crossings cal-sweep core core-plot model test clean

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
	signoff sim sweeps/code_sweep.toml code_sweep --corner $(CORNER) --samples 0
	mkdir -p doc/code_sweep
	{ echo "# written by make code-sweep CORNER=$(CORNER) on $$(date -u +%F), schematic"; \
	  cat $(SWEEP_RUN)/code_sweep.csv; } > doc/code_sweep/$(CORNER).csv

code-sweep-plot:
	$(PYTHON) -m isegain.plot_code_sweep --records doc/code_sweep --out doc/code_sweep.png

# CROSSINGS
# Each block's shortest bench at the crossings of supply, temperature and process, three runs at a time,
# recorded in doc/crossings.md. The mismatch samples of trim_dac are left out.
CROSSINGS := ss_1v08_m40,ff_1v08_85,ff_1v32_m40,ss_1v32_85,ss_1v08_85_bcs,ff_1v32_85_wcs
crossings:
	signoff sim sweeps/crossings.toml loop ota_sat bias_settle clock_phases switches trim_dac preamp_noise \
	  --corner $(CROSSINGS) --samples 0 -j 3

# DRAWN CORE
# Magic's extraction writes one transistor a finger; the stage simulates it with the fingers merged.
core:
	$(PYTHON) layout/ota_core.py build/layout/ota_core.gds
	signoff extract signoff/ota_core.toml ota_core
	$(PYTHON) layout/merge_fingers.py build/extracted/ota_core.spice build/extracted/ota_core_merged.spice

core-plot: core
	$(PYTHON) layout/plot_core.py build/layout/ota_core.gds doc/ota_core.png

# NOT BUILT YET
cal-sweep model:
	@echo "make $@: not built yet; see the rows model and model_cal in signoff/pending" >&2
	@exit 1

# TESTS
test: rtl core
	$(PYTHON) -m pytest -q
	signoff run signoff/ota_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
