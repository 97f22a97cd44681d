# halsh front door

CONFIG ?= signoff/halsh.toml
BENCH ?= hold
CORNER ?= tt
VENV = build/venv
PYTHON ?= $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all build test sim signoff datasheet blocks switches crossings cases layout extracted pictures clean

all: test

# Create the Python environment when it is missing
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt

# check that every Python source compiles
build: $(VENV)/bin/python
	$(PYTHON) -m compileall -q python benches tests

# the layouts first, because a test reads the macro's LEF
test: build layout
	$(PYTHON) -m pytest -v tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every configuration, the drawn cells' beside the whole circuit; the datasheet names the commit of the run
signoff: $(VENV)/bin/python extracted
	tools/signoff_all.sh

# doc/datasheet.md and its plots from the last whole run (BUILD=path/to/build for a run made elsewhere)
BUILD ?= build
datasheet: $(VENV)/bin/python
	$(PYTHON) tools/datasheet.py --build $(BUILD)

BLOCKS = benches/blocks/blocks.toml
BLOCK_BENCHES = bias_op bias_ramp bias_startup caps_ac clkgen_timing ota_ac ota_fold ota_start ota_tran \
	switches_ron switches_tran trimdac_dc

# every block testbench at one corner
blocks:
	for bench in $(BLOCK_BENCHES); do signoff sim $(BLOCKS) $$bench --corner $(CORNER) || exit 1; done

# switch on-resistance at slow_cold, whose figures are in the README
switches:
	signoff sim $(BLOCKS) switches_ron --corner slow_cold

# each block's shortest testbench at the crossings beyond the four corners, into doc/crossings.md
crossings: $(VENV)/bin/python
	$(PYTHON) tools/crossings.py

# drawn cells, from their Magic scripts into build/layout, the macro halsh_top after the six blocks
LAYOUT_CELLS ?= halsh_caps halsh_switches halsh_ota halsh_bias halsh_clkgen halsh_trimdac halsh_top
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic exits 0 after a script error, so check its log and the files it should have written.
layout:
	mkdir -p build/layout
	for cell in $(LAYOUT_CELLS); do \
		echo "drawing $$cell"; \
		rm -f build/layout/$$cell.mag build/layout/$$cell.gds; \
		(cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl \
			< /dev/null > $$cell.log 2>&1); \
		if grep -q "^Error" build/layout/$$cell.log || [ ! -s build/layout/$$cell.mag ] \
			|| [ ! -s build/layout/$$cell.gds ]; then \
			echo "layout of $$cell failed, see build/layout/$$cell.log"; exit 1; fi; \
		"$${PYTHON_EXE:-python3}" tools/resistor_layers.py build/layout/$$cell.gds || exit 1; \
	done

# extracted netlist of the macro with its parallel fingers merged, which the whole-circuit
# benches simulate (three times fewer PSP instances)
MERGED_CELLS = halsh_top

extracted: $(VENV)/bin/python layout
	for cell in $(MERGED_CELLS); do \
		signoff extract signoff/$$cell.toml $$cell || exit 1; \
		PYTHONPATH=python $(PYTHON) -m halsh.fingers build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# pictures of the drawn cells for the documents, from build/layout
pictures:
	klayout -zz -r tools/layout_png.py -rd cells="$(LAYOUT_CELLS)"

# write the raw-file test cases into build/raw_cases, as the tests do for themselves
cases:
	tests/cases/make_raw_cases.sh build/raw_cases

clean:
	rm -rf build
