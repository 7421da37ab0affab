PYTHON ?= python3
VENV := .venv
HDL_VENV := .venv-hdl21
PY := $(VENV)/bin/python
HDL_PY := $(HDL_VENV)/bin/python
CONFIGS := signoff/primitives.toml
KEYS := build/gds/slant_pair_tk.gds build/gds/slant_varbank_tk.gds

.PHONY: all layout netlists cells check signoff test clean

all: signoff

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(HDL_VENV)/ready: requirements-hdl21.txt
	$(PYTHON) -m venv $(HDL_VENV)
	$(HDL_VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements-hdl21.txt
	touch $@

layout: $(VENV)/ready
	$(PY) -m slant.layout.testkeys build/gds

# schematics are built here and compared with the committed ones by signoff
netlists: $(HDL_VENV)/ready
	$(HDL_PY) -m slant.schematic.write build/cells

# renews the committed schematics after a change to the modules
cells: $(HDL_VENV)/ready
	$(HDL_PY) -m slant.schematic.write cells

check: layout
	$(PY) -m slant.checks.taps $(KEYS)

signoff: layout netlists check
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# pytest exits 5 when it collects nothing, which is a broken checkout here
test: layout netlists check
	@$(PY) -m pytest tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; \
	exit $$status
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
