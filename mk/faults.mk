# faults.mk -- planted faults: each must be caught by the check it names.
#   layout faults of FAULT_VARIANT: one variant of every kind that declares
#   them (its kind's layout_faults, verify/faults.sh)
#   spec faults of one variant of every kind (its kind's spec_faults,
#   lib/fault_spec.tcl: a copy of the netlist with a device scaled)

# override with: make faults FAULT_VARIANT=tap2_fwd
FAULT_VARIANT ?= $(FAULT_LAYOUT_VARIANTS)
export FAULT_VARIANT

build/faults.rpt: $(foreach v,$(FAULT_VARIANT),build/$(v)/lvs.rpt build/$(v)/pex/spec.res) verify/faults.sh \
    lib/fault_plant.tcl lib/fault_spec.tcl lib/fault_verdict.tcl verify/pex.tcl verify/extract_flat.tcl verify/ports.tcl $(foreach v,$(FAULT_SPEC_VARIANTS),build/$(v)/pex/spec.res build/$(v)/netlist.stamp)
	@echo "faults: planting the layout faults of $(FAULT_VARIANT) and the spec faults of $(FAULT_SPEC_VARIANTS)"
	@{ for v in $(FAULT_VARIANT); do verify/faults.sh $$v; done; for v in $(FAULT_SPEC_VARIANTS); do tclsh lib/fault_spec.tcl $$v; done; } >$@.tmp 2>&1; mv $@.tmp $@

.PHONY: faults
faults: build/faults.rpt                      ## [test] plant every fault; one line each, caught/missed
	@grep -E 'caught|missed' $<; ! grep -q 'missed' $<
CHECK_DEPS += build/faults.rpt
