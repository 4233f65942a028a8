# ------------------------------------------------------------------------------
# Makefile   Drift-Sieve build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac noise thd wake supply powerdown chain stability step startup coupling offset bias_headroom poweron tuned
CORNER  ?= typical

.PHONY: all build control flow biquads layout model layout-plot gmid test bench signoff ci review crossings blocks model-records thd-sweep plot clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: control biquads layout model

# Control is routed by the stock flow, and its SPICE view is written from the routed netlist.
control: build/control/control.sp

build/control/control.sp: rtl/control.sv $(wildcard flow/control/*) tools/control_flow.sh tools/control_spice.py tools/control_build.sh
	bash tools/control_build.sh

# Slack at the slow and fast Liberty, and routing violations, from a run of its own
flow:
	bash tools/flow_bench.sh

# The biquads are committed; this target checks that they still match their generator.
biquads:
	mkdir -p build/biquads
	$(PYTHON) tools/biquads.py build/biquads build/biquads
	for name in low mid high; do cmp build/biquads/biquad_$${name}_q.sp cells/biquad_$${name}_q.sp; done; cmp build/biquads/probes.inc benches/probes.inc

# Drawn biquad_high_q and its LVS schematic, which drops the OTA's estimated wire loads
# The LVS schematic goes first, so a drawing that fails leaves no stale schematic behind.
layout:
	mkdir -p build/lvs
	cat cells/biquad_high_q.sp > build/lvs/biquad_high_q.sp && grep -v '^cw' cells/ota.sp >> build/lvs/biquad_high_q.sp
	$(PYTHON) tools/layout/biquad_high_q.py build/gds/biquad_high_q.gds

# Verilog-A OTA of the behavioural model
model: build/model/ota_model.osdi

build/model/ota_model.osdi: model/ota_model.va
	mkdir -p build/model
	openvaf $< -o $@

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# ------------------------------------------------------------------------------
# Tests, benches, sign-off
# ------------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest --version > /dev/null 2>&1 || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

bench: build
	signoff sim signoff/drift_sieve.toml $(BENCHES) --corner $(CORNER) --samples 0

signoff: build
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

ci: test signoff

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------

review: build
	bash tools/review.sh

crossings: build
	bash tools/crossings.sh

# Stopband, THD against amplitude and spectrum on the model at every corner, into build/records
model-records: build
	$(PYTHON) tools/model_records.py

# THD against amplitude on the transistors at every corner, with the dynamic range
# over each corner's noise, into build/records. SCHEMATIC=1 simulates biquad_high_q
# as its schematic.
thd-sweep: build
	$(PYTHON) tools/thd_sweep.py $(if $(SCHEMATIC),--schematic)

# Block testbenches of bias, cmref, trim, master, integrator and comparator, at tt,
# from their own run folder. The trim bench compares with the bank as committed
# before the trim. The trim and tuning benches take several minutes each.
UNTRIMMED_BANK := a469be1a3d5182b6cd6a270f0634f4d35b4306f5

blocks:
	mkdir -p build/work/blocks
	printf 'set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n' > build/work/blocks/.spiceinit
	git show $(UNTRIMMED_BANK):cells/bank.sp | sed 's/^\.subckt bank /.subckt bank_untrimmed /; s/^\.ends bank$$/.ends bank_untrimmed/' > build/work/blocks/bank_untrimmed.sp
	grep -q '^\.subckt bank_untrimmed ' build/work/blocks/bank_untrimmed.sp
	cd build/work/blocks && ngspice -b ../../../benches/block/bias_tb.sp > bias.log && grep -E '^[a-z_]+ = ' bias.log
	cd build/work/blocks && ngspice -b ../../../benches/block/cmref_tb.sp > cmref.log && grep -E '^[a-z_]+ = ' cmref.log
	cd build/work/blocks && status=0; \
	for bench in trim master; do \
	    ngspice -b ../../../benches/block/$${bench}_tb.sp > $$bench.log 2>&1 || status=1; \
	    grep -E '^([a-z0-9_]+ = |fail: )' $$bench.log; \
	    grep -qx 'failures = 0' $$bench.log || status=1; \
	done; \
	exit $$status
	cd build/work/blocks && { ngspice -b ../../../benches/block/tuned_tb.sp > tuned.log; status=$$?; grep -E '^(fail|error)' tuned.log; grep -E '^[a-z0-9_]+ = ' tuned.log; test $$status -eq 0 && grep -q '^failures = 0$$' tuned.log; }

# doc/biquad_high_q.png, drawn by KLayout in batch mode
layout-plot: layout
	klayout -zz -r tools/layout/plot_layout.py -rd gds=build/gds/biquad_high_q.gds -rd png=doc/biquad_high_q.png

# Datasheet curves in doc/, written by tools/plot_datasheet.py. The THD plot
# reads build/records/thd_sweep_<corner>.txt from make thd-sweep, so
# PLOTS="response noise wake" leaves it out.
PLOTS ?= thd response noise wake

plot: build
	$(PYTHON) -c 'import matplotlib' 2> /dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plot_datasheet.py $(PLOTS)

clean:
	rm -rf build
