# ------------------------------------------------------------------------------
# Makefile  build, characterise and sign off the wadsum library
# ------------------------------------------------------------------------------

CELLS    := fa_mirror_x1 maj3_x1
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
KIT      := $(PDK_ROOT)/ihp-sg13g2
KLAYOUT_TECH := $(KIT)/libs.tech/klayout
VENV     := .venv
PY       := $(VENV)/bin/python
SIGNOFF  := signoff/wadsum.toml

export KLAYOUT_PATH := $(KLAYOUT_TECH)
export PDK := ihp-sg13g2
export PDK_ROOT FLOW_HOME

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all venv row gds extract lef views check-row pin-access pytest signoff test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: gds extract lef

# ==============================================================================
# Python environment
# ==============================================================================

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# ==============================================================================
# Row template from the kit
# ==============================================================================

row: venv
	$(PY) tech/measure_kit.py --gds $(KIT)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds --out tech/row.yaml

# ==============================================================================
# Layout
# ==============================================================================

gds: $(GDS)

build/gds/%.gds: cells/$$*/$$*.rb layout/cell.rb layout/row.rb tech/row.yaml
	@mkdir -p build/gds
	klayout -b -rm $(KLAYOUT_TECH)/tech/pymacros/autorun.lym -rd root=$(CURDIR) -rd out=$@ -r $<
	@test -s $@

check-row: venv $(GDS)
	$(PY) -m wadsum.rowcheck --row tech/row.yaml $(GDS)

# ==============================================================================
# Extraction and views
# ==============================================================================

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract $(SIGNOFF) $*
	@test -s $@

lef: build/lef/wadsum.lef

build/lef/wadsum.lef: $(GDS) wadsum/lef.py | venv
	@mkdir -p build/lef
	$(PY) -m wadsum.lef --out $@ $(GDS)

views: lef

pin-access: build/lef/wadsum.lef | venv
	$(PY) -m wadsum.pinaccess --lef $< --folder build/pinaccess

# ==============================================================================
# Tests and sign-off
# ==============================================================================

pytest: venv
	$(PY) -m pytest -q

signoff:
	signoff run $(SIGNOFF)

test: all check-row pin-access pytest signoff
	@echo "---- signoff/pending"
	@grep -v '^#' signoff/pending | grep .

clean:
	rm -rf build
