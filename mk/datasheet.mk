# datasheet.mk -- docs/datasheet/<v>.md from data (datasheet/datasheet.tcl):
# spec rows with limits and the brief's figures, extracted-netlist results over
# corners and Monte Carlo, pins, area, pedestal, volts-to-dBm table, versions.
# build/<v>/datasheet.stamp marks the page as made from the current bench data.
# Tap variants only (the benches of mk/bench.mk exist for taps).

DATASHEET_SRC := datasheet/datasheet.tcl spec/spec.tcl benches/spec_check.tcl variants/$(VARIANT).tcl
DATASHEET_DEPS = build/$(1)/pex/spec.stamp build/$(1)/area.txt build/$(1)/netlist.stamp \
                 $(wildcard build/$(1)/dr_$(1).lef) $(wildcard build/$(1)/pex/full.stamp)

.PHONY: datasheet
ifneq ($(filter $(VARIANT),$(TAP_BENCH_VARIANTS)),)
build/$(VARIANT)/datasheet.stamp: $(call DATASHEET_DEPS,$(VARIANT)) $(DATASHEET_SRC)
	@tclsh datasheet/datasheet.tcl $(VARIANT) docs/datasheet/$(VARIANT).md
	@touch $@

datasheet: build/$(VARIANT)/datasheet.stamp   ## docs/datasheet/VARIANT.md from the extracted benches (full form if run), area, spec, LEF
	@true

VIEWS += build/$(VARIANT)/datasheet.stamp
else
datasheet:
	@echo "error: VARIANT '$(VARIANT)' has no tap benches for a datasheet; allowed: $(TAP_BENCH_VARIANTS)"; exit 1
endif
