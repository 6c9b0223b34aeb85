# DaisyRectifier -- variant dict -> sizing -> netlist -> leaf cells -> tiler
#   -> GDS -> DRC/LVS -> extraction -> benches over corners and Monte Carlo
#   -> model, LEF, symbol, datasheet.
# Fresh machine:  make          (default variant, every view, into build/)
#                 make check    (the tests; what CI runs)
# `make` writes only build/; committed pages change only through `make docs`
# (and `make model`, `make sizing`, `make views-update`).

# ---- knobs (make help lists them) ---------------------------------------------
# override with: make VARIANT=tap2_fwd
VARIANT    ?= tap1_gate
# override with: make PDK_ROOT=/path/to/pdks
PDK_ROOT   ?= /opt/pdk
# override with: make PYTHON_EXE=/path/to/python-with-klayout
PYTHON_EXE ?= python3
# override with: make JOBS=2 (parallel make jobs, ngspice processes and the kit decks' --mp)
JOBS       ?= $(shell nproc)
export PDK_ROOT PYTHON_EXE JOBS
export PDK := ihp-sg13g2
MAKEFLAGS  += -j$(JOBS) --output-sync=line --no-print-directory

VARIANT    := $(strip $(VARIANT))
VARIANTS   := $(sort $(basename $(notdir $(wildcard variants/*.tcl))))
# the engines each step reads (a change re-runs only the steps that read it)
LIB        := lib/load.tcl lib/io.tcl lib/registry.tcl lib/kit.tcl lib/kind.tcl lib/variant.tcl lib/pins.tcl \
              lib/netlist.tcl lib/daisy.tcl
LIB_LAYOUT := $(LIB) lib/layout.tcl lib/layout_build.tcl
LIB_BENCH  := $(LIB) lib/bench.tcl lib/bench_lib.tcl lib/ngspice.tcl lib/cond.tcl
LIB_SPEC   := $(LIB_BENCH) lib/spec.tcl lib/spec_check.tcl
LIB_MODEL  := $(LIB) lib/model.tcl lib/model_lib.tcl lib/ngspice.tcl lib/cond.tcl verify/extract_flat.tcl
LIB_DS     := $(LIB_SPEC) lib/datasheet.tcl lib/plots.tcl lib/plot.py lib/json.tcl
MAGIC_RUN   = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM_RUN  = xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1'

ifeq ($(wildcard variants/$(VARIANT).tcl),)
  $(error VARIANT '$(VARIANT)' has no variants/$(VARIANT).tcl; allowed: $(VARIANTS))
endif

.DEFAULT_GOAL := all
include mk/help.mk mk/venv.mk

# the kind and the kind's files of every variant (one tclsh run; the Makefile
# names no kind: every rule calls an engine that loads the variant's kind)
ifeq ($(filter help toolcheck clean,$(MAKECMDGOALS)),)
  $(eval $(shell tclsh lib/daisy.tcl makevars $(addprefix variants/,$(addsuffix .tcl,$(VARIANTS))) || echo '$$(error variants do not validate: tclsh lib/daisy.tcl check variants/<v>.tcl names the key)'))
endif

include mk/variant.mk mk/docs.mk mk/faults.mk

# ---- the two commands of a fresh machine ------------------------------------------
.PHONY: all check toolcheck views all-variants clean
all:                                          ## [build] VARIANT with every view into build/VARIANT/ (tool check first)
	@verify/toolcheck.sh
	@$(MAKE) views VARIANT=$(VARIANT)
	@echo "make: $(VARIANT) built; datasheet build/$(VARIANT)/datasheet.md"
	@echo "make: $$(tail -1 build/$(VARIANT)/pex/spec.txt) (build/$(VARIANT)/pex/spec.txt; make spec-check fails on a failing row; unmet figures: make unmet)"

views: $(call VIEWS,$(VARIANT))

check:                                        ## [test] every test (CI runs this); ends with the unmet list
	@verify/toolcheck.sh
	@mkdir -p build && touch build/.check_start
	@$(MAKE) check-deps
	@rc=0; tests/run.sh || rc=$$?; tclsh lib/unmet.tcl print; exit $$rc

.PHONY: check-deps
check-deps: $(CHECK_DEPS) $(VENV)/ok

all-variants: $(addprefix views-,$(VARIANTS))  ## [build] every variant, every view; fails when a size fails a spec row
views-%:
	@$(MAKE) views spec-check VARIANT=$*

# override with: make spec-fixture SPEC_SRC=path/to/requirements.md
SPEC_SRC ?= ../shared/specification/requirements.md
.PHONY: spec-fixture
spec-fixture:                                 ## [test] copy the customer's requirements into tests/fixtures/ (commit it; t_15 compares the spec data with it)
	@test -r $(SPEC_SRC) || { echo "error: no $(SPEC_SRC) (the specification, beside the checkout)"; exit 1; }
	@mkdir -p tests/fixtures && cp $(SPEC_SRC) tests/fixtures/requirements.md
	@echo "spec-fixture: $(SPEC_SRC) copied into tests/fixtures/requirements.md"

toolcheck:                                    ## [build] check every tool and the PDK; one line per missing item
	@verify/toolcheck.sh

clean:                                        ## [build] remove build/
	rm -rf build
