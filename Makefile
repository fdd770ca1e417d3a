# PIPDIR: benches, measurements and sign-off

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff demo clean

all: test

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole; the last line of each is its verdict.
signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config -j $(JOBS); done

demo:
	signoff sim signoff/pipdir.toml row_function --corner tt -j 2
	$(PYTHON) -m pipdir.demo build/signoff/pipdir.sim.row_function/spec/row_function doc/row_function.png

clean:
	rm -rf build
