PYTHON ?= .venv/bin/python
CORNER ?= tt_1v20_27
CONFIG := signoff/isegain.toml

.PHONY: all rtl gmid plots sim sim60 code-sweep code-sweep-plot crossings cal-sweep core core-plot model model-cal flow datasheet-plots datasheet-levels test clean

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

# MODEL
# Fits the model at one corner and runs its long records: the gain error at every forced code, the
# frequency response, the 5 mV ramp, the tie under 3-sigma offsets and the wait after a clear, recorded in
# doc/model/.
MODEL_RUN := build/model_runs/spec/model_runs/$(CORNER)
model: core
	signoff sim sweeps/model.toml model_runs --corner $(CORNER) --samples 0 --out build/model_runs
	mkdir -p doc/model
	{ echo "# written by make model CORNER=$(CORNER) on $$(date -u +%F), model fitted on the schematic blocks with ota_core extracted"; \
	  cat $(MODEL_RUN)/response.csv; } > doc/model/response_$(CORNER).csv
	{ echo "# written by make model CORNER=$(CORNER) on $$(date -u +%F), model fitted on the schematic blocks with ota_core extracted"; \
	  cat $(MODEL_RUN)/codes.csv; } > doc/model/codes_$(CORNER).csv
	{ echo "Written by make model CORNER=$(CORNER) on $$(date -u +%F)."; echo; cat $(MODEL_RUN)/ramp_tie.md; } \
	  > doc/model/ramp_tie_$(CORNER).md
	$(PYTHON) -m isegain.plot_datasheet response --table doc/model/response_$(CORNER).csv --out doc/model_response.png

# MODEL CALIBRATION OVER SEEDS
# The model's calibration bench over its 40 fixed seeds at tt_1v20_27, MODEL_CAL_JOBS seeds at once, recorded
# in doc/model/model_cal.md and in the table of the seeds curve, doc/datasheet/seeds.csv.
MODEL_CAL_JOBS ?= 6
model-cal: rtl core
	signoff sim $(CONFIG) model_cal --samples 40 -j $(MODEL_CAL_JOBS) --out build/model_cal \
	  || echo "signoff sim ended with status $$? (a missed row or a failed run); the record says which samples gave figures"
	mkdir -p doc/datasheet
	$(PYTHON) -m isegain.cal_sweep build/model_cal/spec/model_cal \
	  --command "make model-cal MODEL_CAL_JOBS=$(MODEL_CAL_JOBS)" --out doc/model/model_cal.md --table doc/datasheet/seeds.csv

# CALIBRATION SWEEP
# The stage with its calibration on fixed-seed mismatch samples at tt_1v20_27, CAL_JOBS runs at once, one
# thread each, recorded in doc/cal_sweep.md. About 41 CPU-minutes a sample with the core extracted. signoff sim
# also runs the corner without mismatch, which the record leaves out. A missed row does not stop the record,
# which lists every sample, those that gave no figures included.
CAL_SAMPLES ?= 40
CAL_JOBS ?= 4
cal-sweep: rtl core
	signoff sim $(CONFIG) stage --corner tt_1v20_27 --samples $(CAL_SAMPLES) -j $(CAL_JOBS) --out build/cal_sweep \
	  || echo "signoff sim ended with status $$? (a missed row or a failed run); the record says which samples gave figures"
	$(PYTHON) -m isegain.cal_sweep build/cal_sweep/spec/stage \
	  --command "make cal-sweep CAL_SAMPLES=$(CAL_SAMPLES) CAL_JOBS=$(CAL_JOBS)" --out doc/cal_sweep.md

# LOGIC FLOW
flow:
	$(PYTHON) -m isegain.flow

# DATASHEET CURVES
# datasheet-plots draws the curves whose tables the model's records give; datasheet-levels draws the
# level-pair curve from the calibrated stage runs that `make test` leaves in build/signoff/.
STAGE_RUNS := build/signoff/isegain/spec/stage
datasheet-plots:
	mkdir -p doc/datasheet
	{ echo "# written by make datasheet-plots from doc/model/codes_*.csv, the records of make model"; \
	  awk '/^#/ || /^corner,/ { next } { print }' doc/model/codes_*.csv | sed '1i corner,code,signed_pct,worst_pct,mean_pct'; } \
	  > doc/datasheet/codes.csv
	$(PYTHON) -m isegain.plot_datasheet codes --table doc/datasheet/codes.csv --out doc/datasheet_codes.png
	$(PYTHON) -m isegain.plot_datasheet seeds --table doc/datasheet/seeds.csv --out doc/datasheet_seeds.png

datasheet-levels:
	mkdir -p doc/datasheet
	$(PYTHON) -m isegain.plot_datasheet levels --runs $(STAGE_RUNS)/tt_1v20_27 $(STAGE_RUNS)/ss_1v08_m40 \
	  $(STAGE_RUNS)/ss_1v08_85 $(STAGE_RUNS)/ff_1v32_85 --table doc/datasheet/levels.csv --out doc/datasheet_levels.png

# TESTS
test: rtl core
	$(PYTHON) -m pytest -q
	signoff run signoff/ota_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
