# ----------------------------------------------------------------------------
# Makefile
# Build and sign-off of the decimator cell library
# ----------------------------------------------------------------------------

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# Keep pip away from HOME, which CI leaves empty
export PIP_CACHE_DIR                 ?= $(CURDIR)/build/pip
export PIP_DISABLE_PIP_VERSION_CHECK := 1

PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
ifeq ($(wildcard $(PYTHON312)),)
PYTHON312 := $(shell command -v python3.12)
endif

VENV        := .venv
VENV_PYTHON := $(VENV)/bin/python
VENV_STAMP  := $(VENV)/.requirements

# Every folder of cells/ is a cell, defined in its own NAME.toml
CELLS       := $(notdir $(patsubst %/,%,$(wildcard cells/*/)))
DEFINITIONS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml)
GENERATOR   := $(wildcard generator/*.py)
GDS         := $(CELLS:%=build/gds/%.gds)
BUILT_LEF   := $(CELLS:%=build/lef/%.lef)
VIEWS       := $(CELLS:%=lef/%.lef)
WALK_MISSES := $(patsubst scope:walk:%,%,$(filter scope:walk:%,$(shell cat signoff/pending)))
WALKED      := $(filter-out $(WALK_MISSES:%=build/walked/%.gds),$(CELLS:%=build/walked/%.gds))
MATRICES    := $(wildcard cells/*/*.mtx tests/cases/*.mtx tests/cases/chapter/*.mtx)

MISSING     := $(filter-out $(wildcard $(DEFINITIONS)),$(DEFINITIONS))
ifneq ($(MISSING),)
$(error no cell definition $(MISSING))
endif

# Kept out of the stage call below, whose arguments split at commas
WALKED_CHECKS := drc,lvs

# Test cases the unit tests count; the benchmark's own cases are left out
BENCHMARK_MATRICES := tests/cases/presc23_rough.mtx tests/cases/presc23_draft.mtx
CASE_MATRICES      := $(filter-out $(BENCHMARK_MATRICES),$(wildcard tests/cases/*.mtx tests/cases/chapter/*.mtx))
CASE_GDS      := $(CASE_MATRICES:tests/cases/%.mtx=build/cases/%.gds)
CASE_SITES    := 40

CORNERS      := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
CHARACTERISE := $(wildcard characterise/*.py)
EXTRACTED    := $(CELLS:%=build/extracted/%.spice)
BUILT_LIB    := $(CORNERS:%=build/lib/decimator_%.lib)
BUILT_MODELS := $(CELLS:%=build/verilog/%.v)
CHAR_STAMP   := build/char/.done
CHAR_JOBS    ?= 2

.PHONY: all venv gds lef views walked cases routing extract characterise lib test signoff check clean distclean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: venv gds lef views lib


# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	@test -n "$(PYTHON312)" || { echo "no Python 3.12 found; set PYTHON312" >&2; exit 1; }
	$(PYTHON312) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet -r requirements.txt
	touch $@


# ----------------------------------------------------------------------------
# Layout and abstract
# ----------------------------------------------------------------------------

gds: $(GDS)

lef: $(BUILT_LEF)

# One generator run writes both files
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.mtx cells/$$*/$$*.toml $(GENERATOR) $(VENV_STAMP)
	@mkdir -p build/gds build/lef
	$(VENV_PYTHON) -m generator build $< --gds build/gds/$*.gds --lef build/lef/$*.lef

views: $(VIEWS)

.PRECIOUS: build/walked/%.mtx

# Walked matrices of the central cells, for the LVS round trip
walked: $(WALKED)

build/walked/%.mtx: cells/$$*/$$*.cdl $(GENERATOR) $(VENV_STAMP)
	@mkdir -p build/walked
	$(VENV_PYTHON) -m generator walk $< -o $@

build/walked/%.gds build/walked/%.lef: build/walked/%.mtx cells/$$*/$$*.toml $(GENERATOR)
	$(VENV_PYTHON) -m generator build $< --gds build/walked/$*.gds --lef build/walked/$*.lef

# Test cases, wide enough that only placement and routing can fail
cases: $(CASE_GDS)

build/cases/%.gds: tests/cases/%.mtx $(GENERATOR) $(VENV_STAMP)
	@mkdir -p $(dir $@)
	$(VENV_PYTHON) -m generator build $< --gds $@ --budget $(CASE_SITES)

# Routing time and solver passes of every matrix, one core each
routing: $(VENV_STAMP)
	$(VENV_PYTHON) -m generator benchmark $(MATRICES)

lef/%.lef: build/lef/%.lef
	@mkdir -p lef
	cp $< $@


# ----------------------------------------------------------------------------
# Extraction and characterisation
# ----------------------------------------------------------------------------

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds signoff/cells.toml
	signoff extract signoff/cells.toml $*

# The characteriser writes build/lib and build/verilog in one run
characterise: $(CHAR_STAMP)

$(CHAR_STAMP): $(EXTRACTED) $(CHARACTERISE) $(DEFINITIONS) $(BUILT_LEF) $(VENV_STAMP) signoff/cells.limits.toml benches/slope_figures.csv
	$(VENV_PYTHON) -m characterise plan
	$(VENV_PYTHON) -m characterise build --jobs $(CHAR_JOBS) --lib build/lib --verilog build/verilog
	touch $@

# Committed views, copied from a fresh characterisation
lib: $(CHAR_STAMP)
	@mkdir -p lib verilog
	cp $(BUILT_LIB) lib/
	cp $(BUILT_MODELS) verilog/


# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: $(VENV_STAMP) $(CASE_GDS) $(BUILT_LEF)
	$(VENV_PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/cells.toml

# stage TITLE, COMMAND: run COMMAND under a heading and print its time
define stage
( start=$$(date +%s); echo; echo "== $(1)"; $(2); status=$$?; \
  echo "== $(1): $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status )
endef

# Check builds into build/ only, so the rebuilt check compares lef/, lib/ and
# verilog/ with fresh views rather than with copies of themselves. Build the
# GDS before the unit tests, because the slope test extracts a drawn cell.
check: $(VENV_STAMP)
	@$(call stage,GDS and LEF,$(MAKE) --no-print-directory gds lef walked cases)
	@$(call stage,unit tests,$(MAKE) --no-print-directory test)
	@$(call stage,walked layouts,signoff run signoff/walked.toml --only $(WALKED_CHECKS))
	@$(call stage,characterisation,$(MAKE) --no-print-directory characterise)
	@status=0; $(call stage,sign-off,signoff run signoff/cells.toml) || status=$$?; \
	 echo; echo "== signoff/pending"; cat signoff/pending; exit $$status


# ----------------------------------------------------------------------------
# Cleaning
# ----------------------------------------------------------------------------

clean:
	rm -rf build .pytest_cache
	find generator characterise tests -name __pycache__ -type d -prune -exec rm -rf {} +

distclean: clean
	rm -rf $(VENV)
