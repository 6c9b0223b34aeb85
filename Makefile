# DaisyRectifier -- variant dict -> sizing -> netlist/symbol -> leaf cells -> tiler
#   -> GDS -> DRC/LVS -> extraction -> benches -> model, LEF, datasheet.
# Fresh machine:  make          (default variant, every view, into build/)
#                 make check    (the tests; what CI runs)

# ---- knobs ------------------------------------------------------------------
# override with: make VARIANT=tap2_tied
VARIANT    ?= tap1_fwd
# override with: make PDK_ROOT=/path/to/pdks
PDK_ROOT   ?= /opt/pdk
# override with: make PYTHON_EXE=/path/to/python-with-klayout
PYTHON_EXE ?= python3
# override with: make JOBS=2 (parallel make jobs and the kit decks' --mp)
JOBS       ?= $(shell nproc)
export PDK_ROOT PYTHON_EXE
export PDK := ihp-sg13g2
# heavy runs are independent per variant: run them in parallel by default
MAKEFLAGS  += -j$(JOBS) --output-sync=target

VARIANT    := $(strip $(VARIANT))
VARIANTS   := $(sort $(basename $(notdir $(wildcard variants/*.tcl))))
B          := build/$(VARIANT)
DAISY      := tclsh compiler/daisy.tcl
cell_of     = dr_$(1)

ifeq ($(wildcard variants/$(VARIANT).tcl),)
  $(error VARIANT '$(VARIANT)' has no variants/$(VARIANT).tcl; allowed: $(VARIANTS))
endif

# fragments append to these
VIEWS      :=          # every view of $(VARIANT) that `make` builds
CHECK_DEPS :=          # heavy runs `make check` needs before the tests

.PHONY: all help toolcheck netlist check all-variants clean spec sizing
all: toolcheck netlist docs/spec.md          ## build the default variant with every view (VARIANT=...)
	@$(MAKE) --no-print-directory views VARIANT=$(VARIANT)

help:                            ## list targets
	@grep -hE '^[a-zA-Z_%/.-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | sort

toolcheck:                       ## check every tool and the PDK; one line per missing item
	@verify/toolcheck.sh

# ---- netlist (compiler) -----------------------------------------------------
build/%/netlist.stamp: variants/%.tcl compiler/daisy.tcl $(wildcard compiler/lib/*.tcl)
	@$(DAISY) netlist $< build/$*
	@touch $@
netlist: $(B)/netlist.stamp      ## hand-written SPICE + CDL of VARIANT into build/VARIANT/

build/.spiceinit: $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
	@mkdir -p build && cp $< $@

# ---- specification and hand analysis ---------------------------------------
docs/spec.md: spec/spec.tcl spec/render.tcl
	@tclsh spec/render.tcl > $@.tmp && mv $@.tmp $@
spec: docs/spec.md               ## docs/spec.md from the spec data (spec/spec.tcl)

build/sizing/sizing.md: sizing/size.tcl sizing/deck.tcl spec/spec.tcl variants/tap1_fwd.tcl $(wildcard compiler/lib/*.tcl) | build/.spiceinit
	@tclsh sizing/size.tcl build/sizing
sizing: build/sizing/sizing.md   ## hand analysis (ngspice, ~10 min): docs/sizing.md
	@cp $< docs/sizing.md

-include mk/*.mk

# ---- planted faults (issue 7): each must be caught by the check it names ------
FAULT_VARIANT ?= tap1_fwd
build/faults.rpt: build/$(FAULT_VARIANT)/lvs.ok build/$(FAULT_VARIANT)/sch/spec.stamp build/$(FAULT_VARIANT)/pex.stamp verify/faults.sh verify/fault_edit.tcl verify/fault_spec_layout.sh verify/pex.tcl benches/fault_spec.tcl
	@{ JOBS=$(JOBS) verify/faults.sh $(FAULT_VARIANT); \
	   verify/fault_spec_layout.sh $(FAULT_VARIANT) strap_open out_short; \
	   tclsh benches/fault_spec.tcl $(FAULT_VARIANT); } >$@.tmp 2>&1; mv $@.tmp $@
faults: build/faults.rpt          ## plant every fault into copies of FAULT_VARIANT; one line each, caught/missed
	@grep -E 'caught|missed' $<; ! grep -q 'missed' $<
CHECK_DEPS += build/faults.rpt

.PHONY: views faults all-variants
views: $(B)/netlist.stamp $(VIEWS)

all-variants: $(addprefix views-,$(VARIANTS))  ## every variant, every view (use make -j)
views-%:
	@$(MAKE) --no-print-directory views VARIANT=$*

check: toolcheck $(CHECK_DEPS)   ## run the test suite (CI runs this)
	@tests/run.sh

clean:                           ## remove build/
	rm -rf build
