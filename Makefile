# PIPDIR: benches, measurements and sign-off

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff demo ripple ripple-sign ripple-flicker clean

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

# The supply-ripple benches, too long for CI (benches/ripple.toml says why). `make -j2 ripple` runs both side by side
# and writes each run's figures and run time, with signoff's table of rows, to doc/ripple/.
ripple: ripple-sign ripple-flicker

ripple-sign ripple-flicker: ripple-%:
	@mkdir -p doc/ripple
	signoff sim benches/ripple.toml $(RIPPLE_$*) -j $(JOBS)
	$(PYTHON) -m pipdir.record doc/ripple/$(RIPPLE_$*).md $(RIPPLE_$*) build/signoff/ripple.sim.$(RIPPLE_$*)

RIPPLE_sign := sign_2ms
RIPPLE_flicker := flicker

clean:
	rm -rf build
