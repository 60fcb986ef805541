PYTHON ?= .venv/bin/python
CORNER ?= tt_1v20_27
CONFIG := signoff/isegain.toml

.PHONY: all rtl gmid plots sim sim60 cal-sweep core model test clean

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
