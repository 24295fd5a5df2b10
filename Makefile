# pleatbiquad: drawn transconductor, benches at the typical corner, the tuning loop's logic, project tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := tune function hd3 noise power

.PHONY: all bench test pytest signoff layout layout-png replica crossings models datasheet clean cosim cosim-check logic flow

all: bench

# main figures of the filter at tt, on the extracted pb_gm
bench: layout
	$(SIGNOFF) sim signoff/lpf.toml $(MAIN_BENCHES) --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF OPEN exits 0, FAIL and ERROR do not
signoff: layout models
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# drawn cells, one script each: GDS under build/layout, PNG for the docs
LAYOUT_SCRIPTS := $(filter-out layout/render.py layout/antenna.py layout/draw.py,$(wildcard layout/*.py))
DRAWN_CELLS := pb_gm pb_capbank1 pb_capbank2 pb_bias

layout:
	@for script in $(LAYOUT_SCRIPTS); do \
	  echo "$(LAYOUT_PYTHON) $$script"; \
	  $(LAYOUT_PYTHON) $$script || exit 1; \
	done

layout-png: layout
	@for cell in $(DRAWN_CELLS); do \
	  echo "$(LAYOUT_PYTHON) layout/render.py build/layout/$$cell.gds doc/$${cell}_layout.png"; \
	  $(LAYOUT_PYTHON) layout/render.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# Magic's antenna check on every drawn cell; a cell without its GDS fails
.PHONY: antenna
antenna: layout
	$(PYTHON) layout/antenna.py $(DRAWN_CELLS)

# replica devices of the headroom bench, after any change to the cells
replica:
	$(PYTHON) benches/post/replica.py

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: layout
	$(PYTHON) benches/crossings.py -j 4

# behavioural models for ngspice, one OSDI library per Verilog-A module
models: $(patsubst models/%.va,build/models/%.osdi,$(wildcard models/*.va))

# Each corner of the model bench calls make models, so the library is renamed into place whole.
build/models/%.osdi: models/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@.$$$$ && mv $@.$$$$ $@

# doc/datasheet.md from one sign-off run and the model filter, outside CI
RUN ?= build/signoff/lpf
TUNE_RUN ?= build/signoff/tune
datasheet: models
	$(PYTHON) benches/datasheet.py --run $(RUN) --tune-run $(TUNE_RUN) --name "$(RUN_NAME)"

# tuning loop's controller: its testbench and reset test in Icarus, and the OpenROAD flow
logic:
	$(PYTHON) benches/logic/run.py

flow:
	bash flow/run.sh

# tuning loop's controller for ngspice's d_cosim (Icarus), and a short deck that runs it
RTL := rtl/pb_tune_ctrl.sv

cosim: build/cosim/pb_tune_cosim

build/cosim/pb_tune_cosim: rtl/pb_tune_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/pb_tune_cosim.sv $(RTL)

cosim-check: cosim
	ngspice -b benches/logic/cosim_check.sp

clean:
	rm -rf build
