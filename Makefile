# halsh front door

CONFIG ?= signoff/halsh.toml
BENCH ?= hold
CORNER ?= tt
PYTHON ?= python3

.PHONY: all build test sim signoff switches cases clean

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

# switch on-resistance at slow_cold, run by hand (its figures are in the README)
switches:
	signoff sim signoff/switches.toml switch_resistance --corner slow_cold

# rewrite the raw-file test cases from ngspice
cases:
	tests/cases/make_raw_cases.sh

clean:
	rm -rf build
