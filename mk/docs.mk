# docs.mk -- the generated pages.  `make` writes them into build/ only; the
# committed copies under docs/ change only through `make docs`, and
# tests/t_12_docs, t_44_datasheet hold the committed copies equal to a
# regeneration.

DOC_PAGES := build/docs/spec.md build/docs/area.md build/docs/models.md build/docs/extraction.md

build/docs/spec.md: lib/docs.tcl $(LIB_SPEC) $(wildcard blocks/*/kind.tcl blocks/*/spec.tcl)
	@tclsh lib/docs.tcl spec $@
build/docs/area.md: lib/docs.tcl lib/area.tcl $(LIB_SPEC) $(foreach v,$(VARIANTS),build/$(v)/area.txt build/$(v)/area_alt.txt) $(wildcard blocks/*/spec.tcl)
	@tclsh lib/docs.tcl area $@
build/docs/models.md: lib/docs.tcl $(foreach v,$(VARIANTS),build/$(v)/model/accuracy.txt build/$(v)/model/planted.txt)
	@tclsh lib/docs.tcl models $@

build/docs/extraction.md: lib/rc_compare.tcl $(foreach v,$(VARIANTS),build/$(v)/pex/spec.res build/$(v)/pexrc/spec.res)
	@tclsh lib/rc_compare.tcl page $@

.PHONY: docs
docs: $(DOC_PAGES) build/unmet.md $(foreach v,$(VARIANTS),build/$(v)/datasheet.md)  ## [docs] copy the generated pages, datasheets, plots and full-form results (docs/full/) into docs/ (commit them)
	@mkdir -p docs/datasheet/plots
	@cp $(DOC_PAGES) docs/ && cp build/unmet.md docs/unmet.md
	@mkdir -p docs/full && for v in $(VARIANTS); do [ ! -f build/$$v/pex/full/spec.res ] || cp build/$$v/pex/full/spec.res docs/full/$$v.res; done
	@for v in $(VARIANTS); do cp build/$$v/datasheet.md docs/datasheet/$$v.md; \
	  rm -f docs/datasheet/plots/$${v}_*.png; cp build/$$v/plots/*.png docs/datasheet/plots/; done
	@echo "docs: copied $(words $(DOC_PAGES)) pages, the unmet list and $(words $(VARIANTS)) datasheets into docs/"

CHECK_DEPS += $(DOC_PAGES)

# the kinds' hand analyses (blocks/<kind>/sizing/size.tcl): make sizing runs
# them (about 10 minutes for the tap) and commits docs/sizing/<kind>.md
SIZING_KINDS := $(patsubst blocks/%/sizing/size.tcl,%,$(wildcard blocks/*/sizing/size.tcl))
build/sizing/%/sizing.md: blocks/%/sizing/size.tcl $(wildcard blocks/%/sizing/*.tcl) $(LIB_SPEC)
	@echo "sizing: the hand analysis of kind $* (ngspice, several minutes)"
	@tclsh $< build/sizing/$*
.PHONY: sizing
sizing: $(foreach k,$(SIZING_KINDS),build/sizing/$(k)/sizing.md)  ## [docs] re-run every kind's hand analysis and refresh docs/sizing/<kind>.md
	@mkdir -p docs/sizing && for k in $(SIZING_KINDS); do cp build/sizing/$$k/sizing.md docs/sizing/$$k.md; done
