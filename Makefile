# ----------------------------------------------------------------------------
# Makefile   Build, check and sign off pownoise and the TIA
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
CELLS   := tia_pair tia_mirror tia_ota tia_feedback tia
GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
NETLIST := $(CELLS:%=$(BUILD)/netlist/%.spice)
SOURCES := $(wildcard pownoise/layout/*.py) design/tia.json
DRAWN   := $(wildcard cells/*.sch cells/*.sym)

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# The source tree comes first, so that a patched copy runs its own code.
export PYTHONPATH := $(CURDIR)

.PHONY: all venv layout netlist picture test check-guard check-geometry check-mim signoff clean

# xschem leaves a netlist behind even when it reports an error
.DELETE_ON_ERROR:

all: venv layout netlist

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

# The environment reuses the machine's klayout, so only pytest comes from the
# registry.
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
# Checks
# ----------------------------------------------------------------------------

test: $(VENV)/.installed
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
