# ------------------------------------------------------------------------------
# Makefile  build, characterise and sign off the wadsum library
# ------------------------------------------------------------------------------

CELLS    := fa_mirror_x1 maj3_x1 ha_x1
CORNERS  := typ_1p20V_25C slow_1p08V_125C
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
KIT      := $(PDK_ROOT)/ihp-sg13g2
KLAYOUT_TECH := $(KIT)/libs.tech/klayout
VENV     := .venv
PY       := $(VENV)/bin/python
SIGNOFF  := signoff/wadsum.toml
LIMITS   := signoff/wadsum.limits.toml

# Verilog delays are read at the matrix bench's drive: an sg13g2_buf_1 edge
# into the pin, and four sg13g2_inv_1 inputs (2.87 fF each) on every output.
VERILOG_SLEW_NS := 0.05
VERILOG_LOAD_PF := 0.0115

export KLAYOUT_PATH := $(KLAYOUT_TECH)
export PDK := ihp-sg13g2
export PDK_ROOT FLOW_HOME

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
TABLES    := $(foreach corner,$(CORNERS),$(CELLS:%=build/char/%_$(corner).json))
LIBERTY   := $(CORNERS:%=build/lib/wadsum_%.lib)
VERILOG   := build/verilog/wadsum.v

.PHONY: all venv row gds extract lef char liberty verilog views liberty-writer check-row pin-access blocks block-report compare pytest signoff test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: gds extract lef area char views compare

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

# ==============================================================================
# Area against the kit mapping
# ==============================================================================

.PHONY: area
area: build/reports/area.md

build/reports/area.md: build/lef/wadsum.lef wadsum/area.py wadsum/catalogue.py wadsum/verilog.py | venv
	@mkdir -p build/reports
	TMPDIR=/tmp $(PY) -m wadsum.area --lef $< --out $@ \
	  --liberty $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	  --kit-lef $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

# ==============================================================================
# Transition matrix against the kit mappings
# ==============================================================================

# Kit cells are extracted from the kit's layout, as the wadsum cells are.
# COMPARE_JOBS ngspice runs share the cores.
KIT_MAPPED   := sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1 sg13g2_nand2_1 sg13g2_o21ai_1 \
                sg13g2_inv_1 sg13g2_nand3_1 sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_a22oi_1
COMPARE_JOBS ?= 1
COMPARED     := build/reports/compare.md build/reports/matrix_fa_mirror_x1.rst build/reports/matrix_fa_mirror_x1.png

compare: build/reports/compare.md

build/extracted/sg13g2_%.spice:
	signoff extract $(SIGNOFF) sg13g2_$*
	@test -s $@

$(COMPARED) &: $(EXTRACTED) $(KIT_MAPPED:%=build/extracted/%.spice) build/lef/wadsum.lef $(VERILOG) benches/kit_mappings.spice \
              wadsum/compare.py wadsum/matrix.py wadsum/bench.py $(LIMITS) | venv
	@mkdir -p build/reports
	$(PY) -m wadsum.compare --jobs $(COMPARE_JOBS) --out build/reports/compare.md \
	  --matrix build/reports/matrix_fa_mirror_x1.rst --heat-map build/reports/matrix_fa_mirror_x1.png \
	  --kit-lef $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

# ==============================================================================
# Characterisation and timing views
# ==============================================================================

char: $(TABLES)

define characterise
build/char/$(1)_$(2).json: build/extracted/$(1).spice wadsum/characterise.py wadsum/bench.py wadsum/catalogue.py $(LIMITS) | venv
	$$(PY) -m wadsum.characterise $(1) --corner $(2) --out $$@
endef
$(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(eval $(call characterise,$(cell),$(corner)))))

liberty: $(LIBERTY)

build/lib/wadsum_%.lib: $$(foreach cell,$(CELLS),build/char/$$(cell)_$$*.json) build/lef/wadsum.lef wadsum/liberty.py | venv
	@mkdir -p build/lib
	$(PY) -m wadsum.liberty --lef build/lef/wadsum.lef --out $@ $(filter %.json,$^)

verilog: $(VERILOG)

$(VERILOG): $(LIBERTY) wadsum/verilog.py | venv
	@mkdir -p build/verilog
	$(PY) -m wadsum.verilog --slew $(VERILOG_SLEW_NS) --load $(VERILOG_LOAD_PF) --out $@ $(LIBERTY)

views: lef liberty verilog

# The planted Liberty fault rewrites the libraries from the stored tables
# alone, so a patched writer never waits on characterisation.
liberty-writer: | venv
	$(foreach corner,$(CORNERS),$(PY) -m wadsum.liberty --lef build/lef/wadsum.lef --out build/lib/wadsum_$(corner).lib $(CELLS:%=build/char/%_$(corner).json) &&) true

pin-access: build/lef/wadsum.lef | venv
	$(PY) -m wadsum.pinaccess --lef $< --folder build/pinaccess

# ==============================================================================
# Blocks
# ==============================================================================

# Each run is a design and a mapping. Both mappings take the adder techmap,
# whose slots become wadsum cells in one and kit gates in the other. Runs
# start from an empty folder, because the flow's own make does not see the
# wadsum views change.
# The flow's make is held to one job, as its steps fail when run in parallel,
# and its tools use BLOCK_CORES threads instead.
BLOCK_RUNS    := datapath_wadsum ripple8_wadsum ripple8_kit mul4x4_wadsum mul4x4_kit
BLOCK_SOURCES := $(filter-out block/figures.tcl,$(wildcard block/*.mk block/*.tcl block/*.sdc block/*/*.v block/*/config.mk))
BLOCK_WORK    := build/block
BLOCK_CORES   := 2
PLATFORM_LIB  := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
ORFS          := $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(BLOCK_CORES) WADSUM_CELLS="$(CELLS)"

blocks: $(BLOCK_RUNS:%=$(BLOCK_WORK)/%.figures)

# block design, mapping
define block_run
$(BLOCK_WORK)/$(1)_$(2).done: $(BLOCK_SOURCES) $(if $(filter wadsum,$(2)),$(GDS) build/lef/wadsum.lef $(LIBERTY)) | venv
	rm -rf $(foreach folder,logs objects reports results,$(BLOCK_WORK)/$(folder)/ihp-sg13g2/$(1)/$(2)) $$@
	@mkdir -p $(BLOCK_WORK)
	@echo "flow $(1) $(2): log in $(BLOCK_WORK)/$(1)_$(2).log"
	@$(ORFS) DESIGN_CONFIG=$(CURDIR)/block/$(1)/config.mk FLOW_VARIANT=$(2) MAPPING=$(2) synth > $(BLOCK_WORK)/$(1)_$(2).log 2>&1 \
	  || { tail -n 40 $(BLOCK_WORK)/$(1)_$(2).log; exit 1; }
	$(if $(filter datapath_wadsum,$(1)_$(2)),$(PY) -m wadsum.blockcells --config $(SIGNOFF) $(BLOCK_WORK)/results/ihp-sg13g2/$(1)/$(2)/1_2_yosys.v)
	@$(ORFS) DESIGN_CONFIG=$(CURDIR)/block/$(1)/config.mk FLOW_VARIANT=$(2) MAPPING=$(2) finish >> $(BLOCK_WORK)/$(1)_$(2).log 2>&1 \
	  || { tail -n 40 $(BLOCK_WORK)/$(1)_$(2).log; exit 1; }
	touch $$@

$(BLOCK_WORK)/$(1)_$(2).figures: $(BLOCK_WORK)/$(1)_$(2).done block/figures.tcl
	RESULTS=$(BLOCK_WORK)/results/ihp-sg13g2/$(1)/$(2) ROUTE_LOG=$(BLOCK_WORK)/logs/ihp-sg13g2/$(1)/$(2)/5_2_route.log \
	  OUT=$$@.tmp WADSUM_CELLS="$(CELLS)" \
	  LIBS="$(PLATFORM_LIB) $(if $(filter wadsum,$(2)),build/lib/wadsum_typ_1p20V_25C.lib)" \
	  openroad -no_init -exit block/figures.tcl > $(BLOCK_WORK)/$(1)_$(2).figures.log 2>&1 \
	  || { cat $(BLOCK_WORK)/$(1)_$(2).figures.log; exit 1; }
	mv $$@.tmp $$@
endef
$(foreach run,$(BLOCK_RUNS),$(eval $(call block_run,$(word 1,$(subst _, ,$(run))),$(word 2,$(subst _, ,$(run))))))

block-report: build/reports/block.md

build/reports/block.md: $(BLOCK_RUNS:%=$(BLOCK_WORK)/%.figures) wadsum/blockreport.py | venv
	@mkdir -p build/reports
	$(PY) -m wadsum.blockreport --out $@ $(filter %.figures,$^)

# ==============================================================================
# Tests and sign-off
# ==============================================================================

pytest: venv
	$(PY) -m pytest -q

signoff:
	signoff run $(SIGNOFF)

test: all check-row pin-access blocks block-report pytest signoff
	@echo "---- signoff/pending"
	@grep -v '^#' signoff/pending | grep .

clean:
	rm -rf build
