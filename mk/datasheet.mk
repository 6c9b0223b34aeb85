# datasheet.mk -- the datasheet of VARIANT from data (datasheet/datasheet.tcl):
# spec rows with limits and the brief's figures, extracted-netlist results over
# corners and Monte Carlo, pins, area, pedestal, volts-to-dBm table, model
# accuracy, versions.  Signed-off variants (SIGNOFF, mk/bench.mk) write the
# committed page docs/datasheet/<v>.md (t_44 holds it equal to a regeneration);
# every other tap variant writes build/<v>/datasheet.md.  The attenuator's
# page is mk/atten.mk's.  build/<v>/datasheet.stamp marks the page as current.

DATASHEET_SRC := datasheet/datasheet.tcl spec/spec.tcl benches/spec_check.tcl
DATASHEET_DEPS = variants/$(1).tcl build/$(1)/pex/spec.stamp build/$(1)/area.txt build/$(1)/netlist.stamp \
                 build/$(1)/dr_$(1).lef build/$(1)/model/accuracy.txt $(wildcard build/$(1)/pex/full.stamp)
datasheet_page = $(if $(filter $(1),$(SIGNOFF)),docs/datasheet/$(1).md,build/$(1)/datasheet.md)

define datasheet_rules
build/$(1)/datasheet.stamp: $(call DATASHEET_DEPS,$(1)) $(DATASHEET_SRC)
	@tclsh datasheet/datasheet.tcl $(1) $(call datasheet_page,$(1))
	@touch $$@
endef
$(foreach v,$(TAP_BENCH_VARIANTS),$(eval $(call datasheet_rules,$(v))))

.PHONY: datasheet
datasheet: build/$(VARIANT)/datasheet.stamp   ## datasheet of VARIANT (docs/datasheet/ when signed off, else build/VARIANT/datasheet.md)
	@true

VIEWS += build/$(VARIANT)/datasheet.stamp
