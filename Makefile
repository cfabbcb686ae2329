# ----------------------------------------------------------------------------
# Makefile  build, characterisation and sign-off of the slice library
# ----------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
SIGNOFF     ?= signoff
OPENROAD    ?= openroad
PYTHON_EXE  ?= /opt/eda/bin/python
CONFIG      := signoff/slices.toml

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

LAYOUT_SOURCES := $(filter-out layout/render.py,$(wildcard tech/*.py tech/*.toml layout/*.py layout/cells/*.py))
CHAR_SOURCES   := $(wildcard char/*.py char/*.toml) signoff/slices.limits.toml
BLOCK_SOURCES  := block/slice_demo.v block/pnr.tcl block/check.py block/merge.py

.PHONY: all venv cells extract lib verilog block midpoints calibration kitcheck paths bithold disable signoff test unit views clean

all: signoff

# --- environment -------------------------------------------------------------

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

venv: $(VENV)/ready

# --- views -------------------------------------------------------------------

build/gds/ready: $(VENV)/ready $(LAYOUT_SOURCES)
	$(PYTHON) -m layout.build --gds build/gds --lef build/lef
	touch $@

build/extracted/ready: build/gds/ready $(wildcard cells/*.spice) $(CONFIG)
	$(SIGNOFF) extract $(CONFIG)
	touch $@

cells: build/gds/ready

extract: build/extracted/ready

# --- characterisation ----------------------------------------------------------

build/lib/ready: build/extracted/ready $(CHAR_SOURCES)
	$(PYTHON) -m char.characterise --extracted build/extracted --work build/char
	$(PYTHON) -m char.liberty --results build/char/results.json --lef build/lef --out build/lib
	touch $@

build/verilog/ready: build/lib/ready $(wildcard cells/*.v)
	$(PYTHON) -m char.verilog --lib build/lib/bf_slices_tt_1p20V_25C.lib --models cells --out build/verilog
	touch $@

lib: build/lib/ready

verilog: build/verilog/ready

# copy rebuilt views over the committed ones after a deliberate change
views: verilog
	for cell in $$($(PYTHON) -m layout.build --list) bf_site; do cp build/lef/$$cell.lef lef/; done
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/
	$(PYTHON) -m char.compare
	$(PYTHON) -m char.datasheet

# --- routed block ------------------------------------------------------------

# every row cell placed and routed in OpenROAD, merged with the GDS of this build
build/block/ready: $(wildcard lef/*.lef) build/gds/ready $(BLOCK_SOURCES) $(wildcard lib/*.lib) $(CONFIG)
	mkdir -p build/block
	$(PYTHON) -m block.check
	$(OPENROAD) -exit -no_init block/pnr.tcl > build/block/pnr.log 2>&1 || { tail -n 30 build/block/pnr.log; exit 1; }
	grep "routing wall time" build/block/pnr.log
	$(PYTHON) -m block.check --def build/block/slice_demo.def
	$(PYTHON_EXE) block/merge.py
	touch $@

block: build/block/ready

# --- pictures ----------------------------------------------------------------

.PHONY: pictures

# bf cells drawn and measured beside their kit cells
pictures: cells
	$(PYTHON) -m layout.render

# --- project checks --------------------------------------------------------------

midpoints: lib
	$(PYTHON) -m char.midpoints --lib build/lib --extracted build/extracted --work build/midpoints

calibration: lib
	$(PYTHON) -m char.calibration

kitcheck: lib
	$(PYTHON) -m char.compare --check --tt-lib build/lib/bf_slices_tt_1p20V_25C.lib \
		--ss-lib build/lib/bf_slices_ss_1p08V_125C.lib --lef build/lef

paths: lib
	$(PYTHON) -m char.paths --lib build/lib --extracted build/extracted --work build/paths

bithold: lib
	$(PYTHON) -m char.bithold --lib build/lib --extracted build/extracted --work build/bithold

disable: lib
	$(PYTHON) -m char.disable --lib build/lib --extracted build/extracted --work build/disable

# --- checks ------------------------------------------------------------------

signoff: verilog block
	$(SIGNOFF) run $(CONFIG)

unit: extract
	$(PYTHON) -m pytest -q tests

test: unit midpoints calibration kitcheck paths bithold disable signoff

clean:
	rm -rf build
