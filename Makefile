# PIPDIR: benches, measurements and sign-off

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff demo double-pulse-scan double-pulse-plot clean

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

# Outside CI: the transit at which the classic detector first fires twice, recorded in doc/double_pulse_scan.md.
TRANSITS := 2m,3m,5m,7m,10m,11m,12m,13m,14m,15m,16m,17m,18m,19m,20m,25m,30m,40m,50m

double-pulse-scan:
	-signoff sim signoff/pipdir.toml double_pulse --corner tt --at transit=$(TRANSITS) -j 2 --out build/double_pulse_scan
	$(PYTHON) -m pipdir.double_pulse_scan build/double_pulse_scan/spec/double_pulse doc/double_pulse_scan.md

double-pulse-plot:
	signoff sim signoff/pipdir.toml double_pulse --corner tt
	$(PYTHON) -m pipdir.double_pulse_plot build/signoff/pipdir.sim.double_pulse/spec/double_pulse/tt doc/double_pulse.png

clean:
	rm -rf build
