# ----------------------------------------------------------------------------
# Makefile   Build, check and sign off pownoise and the TIA
# ----------------------------------------------------------------------------

SHELL    := /bin/bash
BUILD    := build
VENV     := $(BUILD)/venv
PYTHON   := $(VENV)/bin/python
CELLS    := tia_pair tia_mirror tia_ota tia_feedback tia
GDS      := $(CELLS:%=$(BUILD)/gds/%.gds)
NETLIST  := $(CELLS:%=$(BUILD)/netlist/%.spice)
SOURCES  := $(wildcard pownoise/layout/*.py) design/tia.json
DRAWN    := $(wildcard cells/*.sch cells/*.sym)
TABLES   := $(BUILD)/tables
PLOTS    := $(BUILD)/plots
TABLE_SOURCES := pownoise/characterize.py pownoise/tables.py pownoise/plots.py \
                 pownoise/spice.py pownoise/kit.py pownoise/cli.py

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# ngspice runs at once in make tables
WORKERS  ?= $(shell nproc)

# The source tree comes first, so that a patched copy runs its own code.
export PYTHONPATH := $(CURDIR)

.PHONY: all venv layout netlist tables bench-tables figures fit flicker picture test \
        check-guard check-geometry check-mim signoff clean

# xschem leaves a netlist behind even when it reports an error
.DELETE_ON_ERROR:

all: venv layout netlist tables fit

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

# The environment reuses the machine's klayout, and the registry gives numpy,
# scipy, matplotlib and pytest where the machine lacks them.
$(VENV)/.installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

venv: $(VENV)/.installed

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

$(BUILD)/gds/%.gds: $(SOURCES) | $(VENV)/.installed
	$(PYTHON) -m pownoise.layout.build $* --out $@

layout: $(GDS)

# Committed view of the block, in the kit's layer colours
picture: $(BUILD)/gds/tia.gds
	$(PYTHON) -m pownoise.layout.picture $< --cell tia --out doc/tia_layout.png

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# Headless xschem writes no netlist where it can't make ~/.xschem, and runs
# started together can lose one while the undo is kept on disk. The kit's
# xschemrc finds the cell symbols through XSCHEM_USER_LIBRARY_PATH.
# top_is_subckt writes the cell as a subcircuit whose ports follow the pins
# of its symbol, or their sim_pinnumber where it has none (tia). xschem_libs
# leaves the cells below out, so each cell is defined in its own netlist only.
$(BUILD)/netlist/%.spice: cells/%.sch $(DRAWN)
	mkdir -p $(@D) "$$HOME/.xschem"
	PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells \
	    xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1; set xschem_libs {$(CURDIR)/cells/}' \
	    -o $(@D) -N $(@F) $<

netlist: $(NETLIST)

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

$(TABLES)/.built: $(TABLE_SOURCES) | $(VENV)/.installed
	$(PYTHON) -m pownoise characterize --workers $(WORKERS) --out $(TABLES) \
	    --work $(BUILD)/characterize
	$(PYTHON) -m pownoise plot --tables $(TABLES) --out $(PLOTS)
	touch $@

tables: $(TABLES)/.built

# Committed views of the tables at tt, one figure per device
figures: $(TABLES)/.built
	$(PYTHON) -m pownoise plot --corner tt --tables $(TABLES) --out doc/figures

# Wall time of make tables from nothing; not a timed test
bench-tables: | $(VENV)/.installed
	@rm -rf $(TABLES) $(PLOTS)
	@mkdir -p $(BUILD)
	@echo "bench-tables: $(WORKERS) workers on $$(nproc) cores, load average before" \
	      "$$(cut -d' ' -f1-3 /proc/loadavg)"
	@start=$$(date +%s.%N); \
	$(MAKE) --no-print-directory tables WORKERS=$(WORKERS) > $(BUILD)/bench-tables.log \
	    || { cat $(BUILD)/bench-tables.log; exit 1; }; \
	end=$$(date +%s.%N); \
	runs=$$(sed -n 's/^characterize: \([0-9]*\) runs in .*/\1/p' $(BUILD)/bench-tables.log); \
	awk -v runs="$$runs" -v start="$$start" -v end="$$end" 'BEGIN { \
	    printf "bench-tables: %s ngspice runs, make tables %.1f s wall\n", runs, end - start }'
	@echo "bench-tables: load average after $$(cut -d' ' -f1-3 /proc/loadavg)"

# ----------------------------------------------------------------------------
# Flicker fit
# ----------------------------------------------------------------------------

# Both fail when a fit misses the held-out length by more than 1 dB. fit keeps
# its report under build/, and flicker writes the committed doc/flicker_fit.md
# and doc/figures/flicker_*.png.
$(TABLES)/flicker_fit.json: $(TABLES)/.built pownoise/flicker.py
	$(PYTHON) -m pownoise flicker --tables $(TABLES) --fit $@ --plots $(PLOTS) \
	    --report $(BUILD)/flicker/flicker_fit.md --figures $(BUILD)/flicker

fit: $(TABLES)/flicker_fit.json

flicker: $(TABLES)/.built
	$(PYTHON) -m pownoise flicker --tables $(TABLES) --plots $(PLOTS)

# ----------------------------------------------------------------------------
# Noise model
# ----------------------------------------------------------------------------

.PHONY: bench-model

# Design points per second of the noise model; not a timed test
bench-model: $(TABLES)/flicker_fit.json
	$(PYTHON) -m pownoise.model --tables $(TABLES) --fit $<

.PHONY: check-model model-figure

# The model against the bare pair bench over the fixed grid, on WORKERS
# ngspice runs at once; misses listed in signoff/pending are printed, not failed
check-model: $(TABLES)/flicker_fit.json
	$(PYTHON) -m pownoise check-model --tables $(TABLES) --fit $< --workers $(WORKERS)

# Committed view of the model against the bench's sweep at three grid points
model-figure: $(TABLES)/flicker_fit.json
	$(PYTHON) -m pownoise model-figure --tables $(TABLES) --fit $< --workers $(WORKERS) \
	    --out doc/figures/model_vs_spice.png

# ----------------------------------------------------------------------------
# OTA from a design point
# ----------------------------------------------------------------------------

.PHONY: first-cut check-design first-cut-figures

LOCKED_CORNERS := tt ss_high_hot ss_low_hot ff_high_cold ff_low_cold sf fs

# The first cut's design file, from its point and the rules of design.py
first-cut: $(TABLES)/.built
	$(PYTHON) -m pownoise design --pair-w 400 --pair-l 1 --pair-i 50 --mirror-l 4 \
	    --mirror-gm-id 5.9 --rf 100e3 --cf 1.5e-12 --cdut 10e-12 --tables $(TABLES) \
	    --out design/first_cut.json

# design.py's predictions against the first cut's signed-off figures; misses
# listed in signoff/pending are printed, not failed
check-design: $(TABLES)/.built
	$(PYTHON) -m pownoise check-design --design design/first_cut.json --tables $(TABLES) \
	    --measured tests/fixtures/first_cut_signoff.csv

# The signed-off figures that check-design holds the predictions to, from the
# last sign-off run and the swing bench at every corner
first-cut-figures: | $(VENV)/.installed
	mkdir -p $(BUILD)/swing
	for corner in $(LOCKED_CORNERS); do \
	    signoff sim signoff/tia.toml swing --corner $$corner > $(BUILD)/swing/$$corner.log \
	        || exit 1; \
	done
	$(PYTHON) -m pownoise check-design --collect $(BUILD)/signoff/tia/spec \
	    --swing-logs $(BUILD)/swing --measured tests/fixtures/first_cut_signoff.csv

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

.PHONY: size-cases check-optimizer bench-size pareto

SIZE         := $(BUILD)/size
SIZE_SOURCES := pownoise/optimize.py pownoise/design.py pownoise/model.py
BLOCK_CASE   := --cdut 10p --cfb 1.5p --rf 100k --freq 50k --idd 0.3m
AMP_CASE     := --cdut 10p --cfb 0.5p --rf 10M --freq 50k --idd 0.3m --min-bw 10k

# The block's case and the one where the amplifier dominates
$(SIZE)/tia.json: $(TABLES)/flicker_fit.json $(SIZE_SOURCES)
	$(PYTHON) -m pownoise size $(BLOCK_CASE) --tables $(TABLES) --fit $< --out $@

$(SIZE)/tia_10meg.json: $(TABLES)/flicker_fit.json $(SIZE_SOURCES)
	$(PYTHON) -m pownoise size $(AMP_CASE) --tables $(TABLES) --fit $< --out $@

size-cases: $(SIZE)/tia.json $(SIZE)/tia_10meg.json

# Both optima against a dense grid of the model
check-optimizer: size-cases
	for design in $(SIZE)/tia.json $(SIZE)/tia_10meg.json; do \
	    $(PYTHON) -m pownoise check-optimizer --design $$design --tables $(TABLES) \
	        --fit $(TABLES)/flicker_fit.json || exit 1; \
	done

# Wall time and evaluations of one size call; not a timed test
bench-size: $(TABLES)/flicker_fit.json
	@mkdir -p $(SIZE)
	@echo "bench-size: load average before $$(cut -d' ' -f1-3 /proc/loadavg)"
	@start=$$(date +%s.%N); \
	$(PYTHON) -m pownoise size $(BLOCK_CASE) --tables $(TABLES) --fit $< \
	    --out $(SIZE)/bench.json > $(SIZE)/bench.log || { cat $(SIZE)/bench.log; exit 1; }; \
	end=$$(date +%s.%N); \
	grep "design-corners evaluated" $(SIZE)/bench.log; \
	awk -v start="$$start" -v end="$$end" 'BEGIN { \
	    printf "bench-size: one size call %.1f s wall\n", end - start }'
	@echo "bench-size: load average after $$(cut -d' ' -f1-3 /proc/loadavg)"

# Committed view of the optimum against the supply budget
pareto: $(TABLES)/flicker_fit.json
	$(PYTHON) -m pownoise size $(BLOCK_CASE) --pareto --tables $(TABLES) --fit $< \
	    --figure doc/figures/size_pareto.png

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# The cross-checks read the built tables, and the model tests the fit too
test: $(VENV)/.installed $(TABLES)/.built $(TABLES)/flicker_fit.json
	$(PYTHON) -m pytest -q

check-guard: $(BUILD)/gds/tia_pair.gds
	$(PYTHON) rules/guard_ring.py $< --cell tia_pair

check-geometry: $(BUILD)/gds/tia_pair.gds
	$(PYTHON) rules/pair_geometry.py $< --cell tia_pair

check-mim: $(BUILD)/gds/tia_feedback.gds
	$(PYTHON) rules/mim_contacts.py $< --cell tia_feedback

signoff: layout netlist
	signoff run signoff/tia.toml

clean:
	rm -rf $(BUILD)
