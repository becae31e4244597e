PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VIN ?= 0.3

# One thread a process: numpy's BLAS threads spin against the simulations on a loaded machine
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
CORNER ?= tt

.PHONY: setup pytest signoff test density sim layout crossings noise pictures flow cosim mismatch results tables plots tone testmode

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

pytest: setup
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations take minutes and the modulator's takes the hour, so they run
# beside it on two cores each; their output follows the modulator's, and any one that fails fails.
SIDE_CONFIGS := $(filter-out signoff/kumsid.toml,$(CONFIGS))
signoff: setup layout
	@mkdir -p build/logs; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		signoff run -j 2 $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; signoff run signoff/kumsid.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

test: pytest signoff

# One DC input of the whole modulator on transistors, at one corner
density: setup layout
	signoff sim signoff/kumsid.toml density --corner $(CORNER) --at vin_fs=$(VIN)

# Any bench while designing, as in: make sim BENCH=ota1 CORNER=ss_cold
sim: setup layout
	signoff sim signoff/kumsid.toml $(BENCH) --corner $(CORNER) --samples 0

# LAYOUT
# Each drawn block is a Magic script run in build/layout; rppd needs its EXTBlock layer added to the GDS.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(LAYOUTS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../$< > $*.log 2>&1 </dev/null
	test -s $@

layout: build/layout/integrator1.gds

build/layout/integrator1.gds: build/layout/integrator1.mag layout/extblock.py
	cd build/layout && echo "gds write integrator1_magic.gds; quit -noprompt" | $(MAGIC) integrator1.mag > integrator1_gds.log 2>&1
	$(PYTHON_EXE) layout/extblock.py build/layout/integrator1_magic.gds $@

# SWEEPS OUTSIDE CI
# Stock OpenROAD flow of the trim logic, results in build/flow
flow:
	flow/run_trim_flow.sh build/flow

# Whole modulator in test mode with the trim logic in Icarus through d_cosim
cosim: setup layout
	signoff sim signoff/kumsid.toml cosim --corner tt

# Density bench on the two mismatch seeds with the largest offsets at every corner; results in
# doc/mismatch_results.rst
JOBS ?= 8
mismatch: setup layout
	$(PYTHON) tools/mismatch.py --jobs $(JOBS)

# A -3 dBFS tone at 1 kHz through the whole modulator at ss_cold, against the model; results in doc/tone.rst
tone: setup layout
	signoff sim signoff/kumsid.toml tone --corner ss_cold --samples 0

# Trim search on transistors against the model for two mismatch seeds at tt, about an hour
# with 3 ngspice runs at once; results go into doc/testmode_cosim.rst
SEEDED_SOURCE ?= build/seeded/source
testmode: setup layout
	$(PYTHON) tools/testmode_seeds.py --corner tt --seeds 6 8 --out build/testmode --source $(SEEDED_SOURCE)

# Each block's shortest bench at the crossings of the ranges; results go into doc/crossings.rst
crossings: setup layout
	signoff run signoff/crossings/kumsid_crossings.toml --out build/crossings

# OTA 1 noise by device, from .noise (an estimate for a clocked circuit)
noise: setup
	$(PYTHON) tools/ota1_noise.py --corner tt --corner ff_hot > build/ota1_noise.rst
	cat build/ota1_noise.rst

# Layout pictures for the documents (doc/layout_*.png are made here)
pictures: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/sampler.gds sampler doc/layout_sampler.png
	$(PYTHON_EXE) tools/layout_png.py build/layout/integrator1.gds integrator1 doc/layout_integrator1.png

# RECORDED RESULTS
# Figures of a finished signoff run into doc/results/ci_figures.csv, as in:
# make results RUN=build/signoff/kumsid COMMIT=100a112 DATE=2026-12-24
RUN ?= build/signoff/kumsid
results: setup
	$(PYTHON) tools/ci_results.py $(RUN) --commit $(COMMIT) --date $(DATE)

# Results tables of the datasheet and the README from the record
tables: setup
	$(PYTHON) tools/results_tables.py

# Datasheet plots (doc/datasheet_*.png) from the record and the model
plots: setup
	$(PYTHON) tools/datasheet_plots.py
