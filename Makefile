# halsh front door

CONFIG ?= signoff/halsh.toml
BENCH ?= hold
CORNER ?= tt
PYTHON ?= python3

.PHONY: all build test sim signoff blocks switches cases clean

all: test

# check that every Python source compiles
build:
	$(PYTHON) -m compileall -q python benches tests

test: build
	$(PYTHON) -m pytest -v tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

BLOCKS = benches/blocks/blocks.toml
BLOCK_BENCHES = bias_op bias_startup caps_ac clkgen_timing ota_ac ota_fold ota_start ota_tran \
	switches_ron switches_tran trimdac_dc

# every block testbench at one corner
blocks:
	for bench in $(BLOCK_BENCHES); do signoff sim $(BLOCKS) $$bench --corner $(CORNER) || exit 1; done

# switch on-resistance at slow_cold, whose figures are in the README
switches:
	signoff sim $(BLOCKS) switches_ron --corner slow_cold

# write the raw-file test cases into build/raw_cases, as the tests do for themselves
cases:
	tests/cases/make_raw_cases.sh build/raw_cases

clean:
	rm -rf build
