# PIPDIR: benches, measurements and sign-off

VENV := build/venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The post scripts that signoff runs call python3, which must be the environment's.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test pytest signoff model demo double-pulse-scan double-pulse-plot datasheet-plots mismatch-100 clean

all: test

test: pytest signoff

# PYTHON ENVIRONMENT
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

pytest: $(PYTHON) model
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole; the last line of each is its verdict.
signoff: $(PYTHON) layout model
	@set -e; for config in $(CONFIGS); do signoff run $$config -j $(JOBS); done

# VERILOG-A MODEL
# The command benches load the compiled model into ngspice with pre_osdi. The .osdi file is built here and never committed.
OPENVAF := /usr/local/bin/openvaf

model: build/model/pixel.osdi

build/model/pixel.osdi: model/pixel.va
	mkdir -p build/model
	$(OPENVAF) model/pixel.va -o $@

# Every simulation of signoff/pipdir.toml and its corner files reads the extracted cells that make layout writes.
demo: $(PYTHON) layout
	signoff sim signoff/pipdir.toml row_function --corner tt -j 2
	$(PYTHON) -m pipdir.demo build/signoff/pipdir.sim.row_function/spec/row_function doc/row_function.png

# Each block's shortest bench at the crossed corners of benches/crossed.toml, outside CI. A run that fails stays
# in the record, so make goes on past it. pr_swing and mc_latency take both polarities and backgrounds, and
# mc_latency runs without mismatch.
CROSSED_CORNERS := ss_cold_vdd_high,ff_hot_vdd_low,ss_cold_rc_low,ff_hot_rc_high
CROSSED_BENCHES := pr_loop pr_swing pr_step diff_loop mc_latency window persist iout power row_function
CROSSED_pr_swing := --at polarity=1,-1 --at ibg=100p,10n
CROSSED_mc_latency := --samples 0 --at polarity=1,-1 --at ibg=100p,10n
.PHONY: crossed $(CROSSED_BENCHES:%=crossed-%)

crossed: $(CROSSED_BENCHES:%=crossed-%) $(PYTHON)
	$(PYTHON) -m pipdir.crossed doc/crossed_corners.md benches/crossed.toml build/signoff/crossed $(CROSSED_BENCHES)

$(CROSSED_BENCHES:%=crossed-%): crossed-%: $(PYTHON) layout
	-signoff sim benches/crossed.toml $* --corner $(CROSSED_CORNERS) $(CROSSED_$*) -j $(JOBS) --out build/signoff/crossed/$*

# Outside CI: the transit at which the classic detector first fires twice, recorded in doc/double_pulse_scan.md.
TRANSITS := 2m,3m,5m,7m,10m,12m,14m,16m,18m,20m,22m,24m,25m,26m,27m,28m,29m,30m,35m,40m,50m

double-pulse-scan: $(PYTHON) layout
	-signoff sim signoff/pipdir.toml double_pulse --corner tt --at transit=$(TRANSITS) -j 2 --out build/double_pulse_scan
	$(PYTHON) -m pipdir.double_pulse_scan build/double_pulse_scan/spec/double_pulse doc/double_pulse_scan.md

double-pulse-plot: $(PYTHON) layout
	signoff sim signoff/pipdir.toml double_pulse --corner tt
	$(PYTHON) -m pipdir.double_pulse_plot build/signoff/pipdir.sim.double_pulse/spec/double_pulse/tt doc/double_pulse.png

# The datasheet's plots, from the folder of a whole sign-off run (where CI leaves it by default). RUN_NAME names the
# run in every title. MODEL_SWEEP is the model's transit sweep at the typical corner from the same run.
RUN ?= build/signoff/pipdir
RUN_NAME ?= CI run of commit $(shell git rev-parse --short HEAD)
MODEL_SWEEP ?= $(RUN)/spec/model_sweep/tt/model_sweep.csv

datasheet-plots: $(PYTHON)
	$(PYTHON) -m pipdir.datasheet_plots $(RUN) doc/datasheet --run-name "$(RUN_NAME)" --scan doc/double_pulse_scan.md \
		$(if $(MODEL_SWEEP),--model-sweep $(MODEL_SWEEP))

# Outside CI: both mismatch benches at tt with 100 samples, recorded in doc/mismatch_100.md. A run that fails stays
# in the record, so make goes on past it.
MISMATCH_SAMPLES := 100
MISMATCH_SIM = signoff sim signoff/pipdir.toml $(1) --corner tt --samples $(MISMATCH_SAMPLES) -j 2 --out build/mismatch_100/$(1)

mismatch-100: $(PYTHON) layout
	-$(call MISMATCH_SIM,mc_edge)
	-$(call MISMATCH_SIM,mc_flicker)
	$(PYTHON) -m pipdir.mismatch build/mismatch_100 --samples $(MISMATCH_SAMPLES) --command "$(call MISMATCH_SIM,{bench})" \
		--record doc/mismatch_100.md --plot doc/datasheet/mismatch_margin.png

clean:
	rm -rf build

# LAYOUT
# Magic draws the core from the kit's device generators. The GDS is built here and never committed.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-plot

layout: build/layout/pixel.gds build/layout/bias.gds build/extracted/joined/pixel.spice build/extracted/joined/bias.spice

# Magic's extraction gives every finger and unit a device of its own, which makes the extracted row about twice as
# slow to simulate as its schematic. The sign-off simulates the same netlists with parallel devices joined.
build/extracted/joined/%.spice: build/layout/%.gds $(PYTHON)
	signoff extract layout/extract.toml $*
	$(PYTHON) -m pipdir.netlist build/extracted/$*.spice $@

# The core's blocks are redrawn from nothing each time, so stale cells in the folder do no harm.
build/layout/pixel.gds: layout/draw.tcl layout/pixel.tcl layout/photoreceptor.tcl layout/differentiator.tcl layout/threshold.tcl layout/ftc.tcl layout/output_ota.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pixel.tcl > pixel.log 2>&1 || { tail -20 pixel.log; exit 1; }
	test -s $@

# The bias block sits at the array's edge, outside the core.
build/layout/bias.gds: layout/draw.tcl layout/bias.tcl
	mkdir -p build/layout
	printf 'source ../../layout/bias.tcl\nload bias\ngds write bias.gds\nquit -noprompt\n' > build/layout/bias_gds.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) bias_gds.tcl > bias.log 2>&1 || { tail -20 bias.log; exit 1; }
	test -s $@

layout-plot: build/layout/pixel.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd png=doc/layout.png
