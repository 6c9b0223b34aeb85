# variant.mk -- the rules of every variant v, generated from one template
# (the cell name dr_v names the variant twice, which one pattern rule cannot
# express).  Every recipe calls an engine that loads the variant's kind; the
# kind's files come from lib/daisy.tcl makevars (KCORE_v, KSPEC_v,
# KLAYOUT_v, KBENCHES_v, KMODEL_v, KDATASHEET_v).
#
#   build/v/dr_v.spice, .cdl (netlist.stamp)  lib/daisy.tcl netlist
#   build/v/dr_v.gds, mag/, geo.tcl           lib/layout_build.tcl (Magic)
#   build/v/drc.rpt -> drc.ok                 verify/drc.sh (kit KLayout DRC)
#   build/v/lvs.rpt -> lvs.ok                 verify/lvs.sh (kit KLayout LVS)
#   build/v/dr_v.pex.spice (pex.stamp)        verify/pex.tcl (Magic, C from the signed-off GDS)
#   build/v/dr_v.pexrc.spice, pexrc/spec.res  R+C extraction of it, lib/rc_compare.tcl
#   build/v/area.txt                          verify/area.sh
#   build/v/<view>/<bench>.dat (bench.stamp)  lib/bench.tcl, short form
#   build/v/pex/spec.res, spec.txt, spec.rc   lib/spec_check.tcl
#   build/v/pex/full/...                      the full form (make characterize)
#   build/v/xschem/dr_v.{sym,sch,spice}       views/xschem.tcl + xschem
#   build/v/dr_v.lef                          views/lef.tcl (Magic)
#   build/v/model/...                         lib/model.tcl (ref, fit, check)
#   build/v/datasheet.md, plots/              lib/datasheet.tcl, lib/plot.py (after the
#                                             spec checks of the variants its kind's
#                                             datasheet_needs names)
# The .rpt/.res targets record a failure without stopping make, so `make
# check` reaches the tests, which fail with the reason; the .ok and spec-ok
# targets stop `make` on a failure.

CELL_OF    = dr_$(1)
MODEL_CARD = views/$(1)/dr_$(1)_model.spice

define variant_rules
build/$(1)/netlist.stamp: variants/$(1).tcl $(LIB) $(KCORE_$(1))
	@tclsh lib/daisy.tcl netlist $$< build/$(1)
	@touch $$@

build/$(1)/dr_$(1).gds: variants/$(1).tcl $(LIB_LAYOUT) $(KCORE_$(1)) $(KLAYOUT_$(1))
	@mkdir -p build/$(1)
	@echo "layout: $(1) (Magic)"
	@VARIANT_FILE=$$< $(MAGIC_RUN) lib/layout_build.tcl </dev/null >build/$(1)/layout.log 2>&1 \
	  || { grep -h '^error' build/$(1)/layout.log || tail -3 build/$(1)/layout.log; exit 1; }
	@test -s $$@ || { echo "error: lib/layout_build.tcl wrote no $$@ (see build/$(1)/layout.log)"; exit 1; }

build/$(1)/drc.rpt: build/$(1)/dr_$(1).gds verify/drc.sh
	@verify/drc.sh $(1); rc=$$$$?; [ $$$$rc -le 1 ]
build/$(1)/drc.ok: build/$(1)/drc.rpt
	@grep -qx 'total 0' $$< || { echo "error: DRC of $(1) not clean: $$$$(grep -v total $$< | tr '\n' ' ')"; exit 1; }
	@touch $$@

build/$(1)/lvs.rpt: build/$(1)/dr_$(1).gds build/$(1)/netlist.stamp verify/lvs.sh
	@verify/lvs.sh $(1); rc=$$$$?; [ $$$$rc -le 1 ]
build/$(1)/lvs.ok: build/$(1)/lvs.rpt
	@grep -qx 'result match' $$< && grep -qx 'property_errors 0' $$< \
	  || { echo "error: LVS of $(1) does not match (see $$<)"; exit 1; }
	@touch $$@

build/$(1)/pex.stamp: build/$(1)/dr_$(1).gds verify/pex.tcl verify/extract_flat.tcl verify/rc_merge.tcl verify/ports.tcl
	@VARIANT_FILE=variants/$(1).tcl $(MAGIC_RUN) verify/pex.tcl </dev/null >build/$(1)/pex.log 2>&1 \
	  || { grep -h '^error' build/$(1)/pex.log || tail -3 build/$(1)/pex.log; exit 1; }
	@touch $$@

# the resistance-and-capacitance extraction of the same GDS and the benches
# of the kind's rc_rows on it at the typical corner (docs/extraction.md;
# a row it misses is on the unmet list)
build/$(1)/pexrc.stamp: build/$(1)/dr_$(1).gds verify/pex.tcl verify/extract_flat.tcl verify/rc_merge.tcl verify/ports.tcl
	@VARIANT_FILE=variants/$(1).tcl PEX_MODE=rc EXT_DIR=build/$(1)/extrc OUT_NET=build/$(1)/dr_$(1).pexrc.spice \
	  $(MAGIC_RUN) verify/pex.tcl </dev/null >build/$(1)/pexrc.log 2>&1 \
	  || { grep -h '^error' build/$(1)/pexrc.log || tail -3 build/$(1)/pexrc.log; exit 1; }
	@touch $$@
build/$(1)/pexrc/spec.res: build/$(1)/pexrc.stamp lib/rc_compare.tcl $(LIB_BENCH) $(LIB_SPEC) $(KBENCHES_$(1)) $(KSPEC_$(1))
	@tclsh lib/rc_compare.tcl run $(1)

build/$(1)/area.txt: build/$(1)/dr_$(1).gds verify/area.sh
	@verify/area.sh $(1) >/dev/null

# the layout docs/area.md compares the drawn one with (the kind's area_alt
# keys, lib/daisy.tcl alt); an empty file when the kind declares none
build/$(1)/area_alt.txt: variants/$(1).tcl $(LIB_LAYOUT) $(KCORE_$(1)) $(KLAYOUT_$(1)) verify/area.sh
	@mkdir -p build/$(1)/alt
	@alt=$$$$(tclsh lib/daisy.tcl alt $$< build/$(1)/alt/$(1).tcl) || exit 1; if [ -n "$$$$alt" ]; then \
	  OUT=build/$(1)/alt VARIANT_FILE=build/$(1)/alt/$(1).tcl $(MAGIC_RUN) lib/layout_build.tcl </dev/null >build/$(1)/alt/layout.log 2>&1 \
	    || { grep -h '^error' build/$(1)/alt/layout.log; exit 1; }; \
	  GDS=build/$(1)/alt/dr_$(1).gds TXT=build/$(1)/alt/area.txt verify/area.sh $(1) >/dev/null && \
	  echo "$$$$alt | $$$$(cat build/$(1)/alt/area.txt)" >$$@; \
	else : >$$@; fi

build/$(1)/sch/bench.stamp: build/$(1)/netlist.stamp $(LIB_BENCH) $(KBENCHES_$(1))
	@tclsh lib/bench.tcl $(1) sch short || echo "error: benches of $(1) sch incomplete (the spec check shows it)"
	@mkdir -p $$(@D) && touch $$@
build/$(1)/pex/bench.stamp: build/$(1)/pex.stamp $(LIB_BENCH) $(KBENCHES_$(1))
	@tclsh lib/bench.tcl $(1) pex short || echo "error: benches of $(1) pex incomplete (the spec check shows it)"
	@mkdir -p $$(@D) && touch $$@
build/$(1)/%/spec.res: build/$(1)/%/bench.stamp build/$(1)/area.txt build/$(1)/model/accuracy.txt $(LIB_SPEC) $(KSPEC_$(1))
	@rc=0; tclsh lib/spec_check.tcl $(1) $$* >build/$(1)/$$*/spec.txt 2>&1 || rc=$$$$?; \
	  echo $$$$rc >build/$(1)/$$*/spec.rc; tail -1 build/$(1)/$$*/spec.txt
	@test -s $$@ || { echo "error: no $$@ (see build/$(1)/$$*/spec.txt)"; exit 1; }
build/$(1)/pex/full/spec.res: build/$(1)/pex.stamp build/$(1)/area.txt build/$(1)/model/accuracy.txt $(LIB_SPEC) $(KBENCHES_$(1)) $(KSPEC_$(1))
	@mkdir -p build/$(1)/pex/full
	@DR_OUT=build/$(1)/pex/full tclsh lib/bench.tcl $(1) pex full || echo "error: full-form benches of $(1) incomplete"
	@rc=0; tclsh lib/spec_check.tcl $(1) pex build/$(1)/pex/full >build/$(1)/pex/full/spec.txt 2>&1 || rc=$$$$?; \
	  echo $$$$rc >build/$(1)/pex/full/spec.rc; tail -1 build/$(1)/pex/full/spec.txt
.PHONY: spec-ok-$(1)
spec-ok-$(1): build/$(1)/pex/spec.res
	@test "$$$$(cat build/$(1)/pex/spec.rc)" = 0 \
	  || { cat build/$(1)/pex/spec.txt; echo "error: $(1) fails a spec row (build/$(1)/pex/spec.txt)"; exit 1; }

build/$(1)/xschem/dr_$(1).sym: variants/$(1).tcl views/xschem.tcl $(LIB) $(KCORE_$(1))
	@tclsh views/xschem.tcl sym $$< $$@
build/$(1)/xschem/dr_$(1).sch: variants/$(1).tcl views/xschem.tcl $(LIB) $(KCORE_$(1))
	@tclsh views/xschem.tcl sch $$< $$@
build/$(1)/xschem/dr_$(1).spice: build/$(1)/xschem/dr_$(1).sch build/$(1)/xschem/dr_$(1).sym
	@cd $$(dir $$@) && $(XSCHEM_RUN) -o . -N $$(notdir $$@) $$(notdir $$<) >xschem.log 2>&1 \
	  || { echo "error: xschem netlisting of $$< failed (see $$(dir $$@)xschem.log)"; exit 1; }
	@test -s $$@ || { echo "error: xschem wrote no $$@"; exit 1; }

build/$(1)/dr_$(1).lef: build/$(1)/dr_$(1).gds views/lef.tcl views/gds_bbox.py verify/ports.tcl
	@bb=$$$$($(PYTHON_EXE) views/gds_bbox.py $$<) || { echo "error: no bbox of $$<"; exit 1; }; \
	  LEF_BBOX="$$$$bb" VARIANT_FILE=variants/$(1).tcl $(MAGIC_RUN) views/lef.tcl </dev/null >build/$(1)/lef.log 2>&1; \
	  grep -h '^error' build/$(1)/lef.log && exit 1; test -s $$@ \
	  || { echo "error: views/lef.tcl wrote no $$@ (see build/$(1)/lef.log)"; exit 1; }

build/$(1)/model/model.osdi: $(filter %.va,$(KMODEL_$(1)))
	@mkdir -p $$(dir $$@)
	@openvaf $$< -o $$@ >build/$(1)/model/openvaf.log 2>&1 \
	  || { echo "error: openvaf failed on $$< (see build/$(1)/model/openvaf.log)"; exit 1; }
build/$(1)/model/ref.txt: build/$(1)/pex.stamp build/$(1)/netlist.stamp $(LIB_MODEL) $(KMODEL_$(1))
	@mkdir -p $$(dir $$@)
	@tclsh lib/model.tcl ref $(1)
build/$(1)/model/card.spice: $(wildcard $(call MODEL_CARD,$(1))) build/$(1)/model/ref.txt build/$(1)/model/model.osdi
	@if [ -f $(call MODEL_CARD,$(1)) ]; then cp $(call MODEL_CARD,$(1)) $$@; \
	  else echo "model: no committed card views/$(1)/; fitting $(1) (10-20 CPU-min; make model commits it)"; \
	  tclsh lib/model.tcl fit $(1) && cp build/$(1)/model/fit.spice $$@; fi
build/$(1)/model/accuracy.txt: build/$(1)/model/card.spice
	@tclsh lib/model.tcl check $(1) $$@ >/dev/null
build/$(1)/model/planted.txt: build/$(1)/model/card.spice
	@tclsh lib/model.tcl planted $(1) $$@ >/dev/null
.PHONY: model-fit-$(1)
model-fit-$(1): build/$(1)/model/ref.txt build/$(1)/model/model.osdi
	@tclsh lib/model.tcl fit $(1)
	@mkdir -p views/$(1) && cp build/$(1)/model/fit.spice $(call MODEL_CARD,$(1))

build/$(1)/datasheet.md: build/$(1)/pex/spec.res build/$(1)/dr_$(1).lef build/$(1)/model/accuracy.txt \
    build/$(1)/netlist.stamp $(LIB_DS) $(KDATASHEET_$(1)) $(KSPEC_$(1)) $(VENV)/ok $(wildcard build/$(1)/pex/full/spec.res) \
    $(DSNEEDS_$(1))
	@tclsh lib/datasheet.tcl $(1) $$@

VIEWS_$(1) := build/$(1)/netlist.stamp build/$(1)/dr_$(1).gds build/$(1)/drc.ok build/$(1)/lvs.ok \
    build/$(1)/pex.stamp build/$(1)/area.txt build/$(1)/area_alt.txt build/$(1)/xschem/dr_$(1).spice build/$(1)/dr_$(1).lef \
    build/$(1)/model/accuracy.txt build/$(1)/model/planted.txt build/$(1)/datasheet.md
CHECK_$(1) := build/$(1)/netlist.stamp build/$(1)/lvs.rpt build/$(1)/pex.stamp build/$(1)/area.txt build/$(1)/area_alt.txt \
    build/$(1)/pex/spec.res build/$(1)/pexrc/spec.res build/$(1)/xschem/dr_$(1).spice build/$(1)/dr_$(1).lef \
    build/$(1)/model/accuracy.txt build/$(1)/model/planted.txt build/$(1)/datasheet.md
endef
$(foreach v,$(VARIANTS),$(eval $(call variant_rules,$(v))))

VIEWS = $(VIEWS_$(1))
CHECK_DEPS += $(foreach v,$(VARIANTS),$(CHECK_$(v))) build/chip/drc.stamp build/cases/sweep.rpt build/unmet.md

# ---- one-variant targets (VARIANT=...) -------------------------------------------
.PHONY: netlist gds drc lvs pex area bench bench-pex spec-check symbol lef datasheet model
netlist: build/$(VARIANT)/netlist.stamp       ## [build] hand-written SPICE + CDL of VARIANT
gds: build/$(VARIANT)/dr_$(VARIANT).gds       ## [build] GDS + .mag of VARIANT (Magic)
drc: build/$(VARIANT)/drc.ok                  ## [verify] kit KLayout DRC of VARIANT (no density rules)
lvs: build/$(VARIANT)/lvs.ok                  ## [verify] kit KLayout LVS of VARIANT against its CDL
pex: build/$(VARIANT)/pex.stamp               ## [verify] Magic extraction of VARIANT (parasitic C)
area: build/$(VARIANT)/area.txt               ## [verify] layout area of VARIANT
bench: build/$(VARIANT)/sch/bench.stamp       ## [bench] short-form benches, hand-written netlist
bench-pex: build/$(VARIANT)/pex/bench.stamp   ## [bench] short-form benches, extracted netlist
spec-check: spec-ok-$(VARIANT)                ## [bench] spec check of VARIANT, extracted (fails on a failing row)
symbol: build/$(VARIANT)/xschem/dr_$(VARIANT).spice  ## [views] xschem symbol, schematic and its netlist
lef: build/$(VARIANT)/dr_$(VARIANT).lef       ## [views] LEF abstract (Magic)
datasheet: build/$(VARIANT)/datasheet.md      ## [views] datasheet of VARIANT into build/VARIANT/datasheet.md
model: model-fit-$(VARIANT)                   ## [views] refit the Verilog-A model of VARIANT into views/VARIANT/ (commit it)
	@$(MAKE) build/$(VARIANT)/model/accuracy.txt build/$(VARIANT)/model/planted.txt
	@grep -h '^worst' build/$(VARIANT)/model/accuracy.txt

.PHONY: models characterize
models: $(addprefix model-fit-,$(VARIANTS))   ## [views] refit every variant's model into views/ (long; commit the cards)
characterize: $(foreach v,$(VARIANTS),build/$(v)/pex/full/spec.res)  ## [bench] full-form benches of every size (long)
	@for v in $(VARIANTS); do tail -1 build/$$v/pex/full/spec.txt; done

# one kit DRC run over a chip of every variant (verify/drc_chip.sh) writes
# every build/<v>/drc.rpt: the deck's fixed cost is paid once
build/chip/drc.stamp: $(foreach v,$(VARIANTS),build/$(v)/dr_$(v).gds) verify/drc_chip.sh
	@verify/drc_chip.sh $(VARIANTS); rc=$$?; [ $$rc -le 1 ]
	@touch $@
.PHONY: drc-all
drc-all: build/chip/drc.stamp                 ## [verify] kit DRC of every variant in one chip run

# the layout generator on the size-sweep cases tests/cases/layout/*.tcl
build/cases/sweep.rpt: $(wildcard tests/cases/layout/*.tcl) $(LIB_LAYOUT) $(wildcard blocks/*/layout/* blocks/*/kind.tcl) verify/size_sweep.sh verify/drc_chip.sh verify/lvs.sh
	@verify/size_sweep.sh >/dev/null; rc=$$?; [ $$rc -le 1 ]
.PHONY: layout-sweep
layout-sweep: build/cases/sweep.rpt           ## [verify] GDS + kit DRC + LVS of the size-sweep cases
	@cat $<

# the one list of unmet figures
build/unmet.md: $(foreach v,$(VARIANTS),build/$(v)/pex/spec.res build/$(v)/pexrc/spec.res $(wildcard build/$(v)/pex/full/spec.res)) \
    $(wildcard docs/full/*.res) lib/unmet.tcl $(LIB_SPEC)
	@tclsh lib/unmet.tcl write $@
.PHONY: unmet
unmet: build/unmet.md                         ## [test] the unmet figures of every size (build/unmet.md)
	@tclsh lib/unmet.tcl print

.PHONY: views-update
views-update: $(foreach v,$(VARIANTS),build/$(v)/dr_$(v).lef build/$(v)/xschem/dr_$(v).sym)  ## [views] copy every variant's built LEF and xschem symbol into views/ (commit them)
	@for v in $(VARIANTS); do mkdir -p views/$$v; cp build/$$v/dr_$$v.lef build/$$v/xschem/dr_$$v.sym views/$$v/; done
	@echo "views: LEF and symbol of $(words $(VARIANTS)) variants copied into views/"
