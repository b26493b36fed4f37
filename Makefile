# ----------------------------------------------------------------------------
# Makefile   Build, check and sign off pownoise and the TIA
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
CELLS   := tia_pair tia_mirror tia_ota tia_feedback tia
GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
SOURCES := $(wildcard pownoise/layout/*.py) design/tia.json

# The source tree comes first, so that a patched copy runs its own code.
export PYTHONPATH := $(CURDIR)

.PHONY: all venv layout picture test check-guard check-geometry check-mim signoff clean

all: venv layout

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

signoff: layout
	signoff run signoff/tia.toml

clean:
	rm -rf $(BUILD)
