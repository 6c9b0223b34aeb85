# bench.mk -- tap characterization benches (ngspice) and the spec check.
#   build/v/<view>/<bench>.dat          short form  (make bench, make check)
#   build/v/<view>/full/<bench>.dat     full form   (make characterize)
#   build/v/<view>/spec_check.txt/.rc   spec table and its exit status
# view: sch = hand-written build/v/dr_v.spice, pex = extracted dr_v.pex.spice.
# The spec-check stamps record a failing check without stopping make, so
# `make check` reaches tests/t_30_*, which fail with the table.

BENCH_SRC  := benches/run_bench.tcl benches/bench_lib.tcl $(wildcard benches/tap_*.spice) spec/spec.tcl
CHECK_SRC  := benches/spec_check.tcl spec/spec.tcl
SIGNOFF    := tap1_fwd tap1_tied
TAP_BENCH_VARIANTS := $(filter-out att%,$(VARIANTS))   # single taps and the pair (benches drive tap a)

define bench_rules
build/$(1)/sch/bench.stamp: build/$(1)/netlist.stamp $(BENCH_SRC)
	@tclsh benches/run_bench.tcl $(1) sch short || echo "error: benches of $(1) sch incomplete (spec check will show it)"
	@touch $$@
build/$(1)/pex/bench.stamp: build/$(1)/pex.stamp $(BENCH_SRC)
	@tclsh benches/run_bench.tcl $(1) pex short || echo "error: benches of $(1) pex incomplete (spec check will show it)"
	@touch $$@
build/$(1)/%/spec.stamp: build/$(1)/%/bench.stamp $(CHECK_SRC) $(wildcard build/$(1)/area.txt)
	@rc=0; tclsh benches/spec_check.tcl $(1) $$* >build/$(1)/$$*/spec_check.txt 2>&1 || rc=$$$$?; \
	  echo $$$$rc >build/$(1)/$$*/spec_check.rc; tail -1 build/$(1)/$$*/spec_check.txt
	@touch $$@
build/$(1)/%/full.stamp: build/$(1)/%/bench.stamp
	@mkdir -p build/$(1)/$$*/full
	@DR_OUT=build/$(1)/$$*/full tclsh benches/run_bench.tcl $(1) $$* full
	@rc=0; tclsh benches/spec_check.tcl $(1) $$* build/$(1)/$$*/full >build/$(1)/$$*/full/spec_check.txt 2>&1 || rc=$$$$?; \
	  echo $$$$rc >build/$(1)/$$*/full/spec_check.rc; tail -1 build/$(1)/$$*/full/spec_check.txt
	@touch $$@
endef
$(foreach v,$(TAP_BENCH_VARIANTS),$(eval $(call bench_rules,$(v))))

.PHONY: bench bench-pex spec-check characterize results faults-spec
bench: build/$(VARIANT)/sch/bench.stamp          ## short-form tap benches of VARIANT, hand-written netlist (build/VARIANT/sch/*.dat)
bench-pex: build/$(VARIANT)/pex/bench.stamp      ## short-form tap benches of VARIANT, extracted netlist (build/VARIANT/pex/*.dat)
spec-check: build/$(VARIANT)/sch/bench.stamp build/$(VARIANT)/pex/bench.stamp build/$(VARIANT)/area.txt  ## spec table of VARIANT, hand-written and extracted (exit 1 on a failing row)
	@rc=0; for w in sch pex; do tclsh benches/spec_check.tcl $(VARIANT) $$w || rc=1; echo; done; exit $$rc
characterize: $(foreach v,$(SIGNOFF),build/$(v)/pex/full.stamp build/$(v)/sch/full.stamp)  ## full-form benches (all corners, mc_full) of the sign-off variants (long)
	@for v in $(SIGNOFF); do cat build/$$v/pex/full/spec_check.txt; echo; done
results: $(foreach v,$(SIGNOFF),build/$(v)/sch/spec.stamp build/$(v)/pex/spec.stamp)  ## docs/results/<v>.md + PNG plots from the benches (full form if run, else short)
	@for v in $(SIGNOFF); do tclsh benches/results.tcl $$v || exit 1; done
faults-spec: build/tap1_fwd/sch/spec.stamp      ## planted fault: tap1_fwd with C1 at a tenth must fail vout50 (caught/missed)
	@tclsh benches/fault_spec.tcl tap1_fwd

# the short extracted spec check of the sign-off variants runs in `make check`
CHECK_DEPS += $(foreach v,$(SIGNOFF),build/$(v)/pex/spec.stamp build/$(v)/area.txt)
