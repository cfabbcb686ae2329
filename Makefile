# ----------------------------------------------------------------------------
# Makefile  build, characterisation and sign-off of the slice library
# ----------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
SIGNOFF     ?= signoff
CONFIG      := signoff/slices.toml

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all venv cells extract signoff test unit views clean

all: signoff

# --- environment -------------------------------------------------------------

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

venv: $(VENV)/ready

# --- views -------------------------------------------------------------------

cells: venv
	$(PYTHON) -m layout.build --gds build/gds --lef build/lef

extract: cells
	$(SIGNOFF) extract $(CONFIG)

# copy rebuilt LEF over the committed views after a deliberate layout change
views: cells
	cp build/lef/*.lef lef/

# --- checks ------------------------------------------------------------------

signoff: extract
	$(SIGNOFF) run $(CONFIG)

unit: venv
	$(PYTHON) -m pytest -q tests

test: unit signoff

clean:
	rm -rf build
