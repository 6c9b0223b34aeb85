# datasheet.mk -- docs/datasheet/<v>.md from data (datasheet/datasheet.tcl):
# spec rows with limits and the brief's figures, extracted-netlist results over
# corners and Monte Carlo, pins, area, pedestal, volts-to-dBm table, versions.
# build/<v>/datasheet.stamp marks the page as made from the current bench data.

DATASHEET_SRC := datasheet/datasheet.tcl spec/spec.tcl benches/spec_check.tcl variants/$(VARIANT).tcl
DATASHEET_DEPS = build/$(1)/pex/spec.stamp build/$(1)/area.txt build/$(1)/netlist.stamp \
                 $(wildcard build/$(1)/dr_$(1).lef) $(wildcard build/$(1)/pex/full.stamp)

build/$(VARIANT)/datasheet.stamp: $(call DATASHEET_DEPS,$(VARIANT)) $(DATASHEET_SRC)
	@tclsh datasheet/datasheet.tcl $(VARIANT) docs/datasheet/$(VARIANT).md
	@touch $@

.PHONY: datasheet
datasheet: build/$(VARIANT)/datasheet.stamp   ## docs/datasheet/VARIANT.md from the extracted benches (full form if run), area, spec, LEF
	@true

VIEWS += build/$(VARIANT)/datasheet.stamp
