# ascr2r build, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup build test typical signoff stimulus crossings mismatch mismatch-linearity mismatch-calibration mismatch-trim mismatch-table plots logic flow layout layout-png clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Build everything that the benches read: the logic for d_cosim and the drawn array
build: build/ascr2r_logic_cosim layout

build/ascr2r_logic_cosim: rtl/ascr2r_logic.sv benches/cosim/ascr2r_logic_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

# Regenerate the whole-circuit bench's sources
stimulus:
	$(PYTHON) -m ascr2r.stimulus --output benches/dac_stimulus.spice

test: setup
	$(PYTHON) -m pytest -q tests

# Run the whole DAC at the typical corner and print its figures
typical: setup build
	signoff sim signoff/ascr2r.toml dac --corner tt_27C_1v80

# Run the calibration logic's testbench
logic:
	bash benches/logic/logic.sh

# Place and route the logic at the slow and fast corners
flow:
	bash flow/run.sh

# Run each block's shortest bench at the crossings, outside CI
crossings: setup build
	bash crossings/run.sh

# Run the long mismatch sweep at every corner, outside CI, and tabulate it
# Each part writes its own folder, so a part can be run again alone before the table.
MISMATCH_ROWS := major_carry midscale_offset_untrimmed midscale_offset_calibrated midscale_error_512 midscale_error_511 comparator_path_difference \
	inl model_agreement smallest_step trim_span_mismatch trim_step_mismatch
MISMATCH_CORNERS := tt_27C_1v80,ss_n40C_1v62,ff_105C_1v98
SAMPLES ?= 100
TRIM_SAMPLES ?= 100
JOBS ?= $(shell nproc)
mismatch: mismatch-linearity mismatch-calibration mismatch-trim mismatch-table

mismatch-linearity: setup build
	signoff sim signoff/ascr2r.toml carry model --corner $(MISMATCH_CORNERS) --samples $(SAMPLES) -j $(JOBS) \
		--out build/mismatch/linearity

mismatch-calibration: setup build
	signoff sim signoff/ascr2r.toml calibration comparator_paths --corner $(MISMATCH_CORNERS) --samples $(SAMPLES) -j $(JOBS) \
		--out build/mismatch/calibration

mismatch-trim: setup build
	signoff sim signoff/ascr2r.toml trim --corner $(MISMATCH_CORNERS) --samples $(TRIM_SAMPLES) -j $(JOBS) \
		--out build/mismatch/trim

MISMATCH_TABLE ?= doc/mismatch.md
MISMATCH_PARTS ?= linearity calibration trim
mismatch-table: setup
	$(PYTHON) -m ascr2r.mismatch $(MISMATCH_TABLE) \
		--values $(foreach part,$(MISMATCH_PARTS),build/mismatch/$(part)/spec/values.csv) \
		--rows $(MISMATCH_ROWS) --corners $(subst $(comma),$(space),$(MISMATCH_CORNERS)) \
		--command "$(MISMATCH_COMMAND)"

MISMATCH_COMMAND ?= make mismatch SAMPLES=$(SAMPLES) TRIM_SAMPLES=$(TRIM_SAMPLES)
comma := ,
empty :=
space := $(empty) $(empty)

signoff: setup build
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Plot the datasheet's curves from runs at the typical corner
plots: setup build layout-png
	signoff sim signoff/ascr2r.toml settle --corner tt_27C_1v80 --out build/plots/settle \
		|| echo "plots: the settle run misses a row (the slew rate is open), its records are plotted anyway"
	signoff sim signoff/ascr2r.toml calibration comparator_paths --corner tt_27C_1v80 --samples 4 --out build/plots/calibration
	signoff sim signoff/ascr2r.toml model --corner tt_27C_1v80 --samples 3 --out build/plots/model
	$(PYTHON) -m ascr2r.plots --settle build/plots/settle --calibration build/plots/calibration \
		--model build/plots/model --out doc/plots

# Draw the ladder array
layout:
	mkdir -p build/gds
	$(PYTHON) layout/ladder_array.py build/gds/ladder_array.gds

# Plot the ladder array for the documentation
layout-png: layout
	$(PYTHON) layout/plot_layout.py build/gds/ladder_array.gds doc/ladder_array_layout.png

clean:
	rm -rf build spec
