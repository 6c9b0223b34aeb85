# layout.mk -- GDS (Magic), kit DRC/LVS (KLayout), extraction (Magic), area.
# Per variant v (rules generated for every variant: the cell name dr_v names
# the variant twice, which one pattern rule cannot express):
#   build/v/dr_v.gds + build/v/mag/*.mag   layout/build.tcl
#   build/v/drc.rpt, build/v/drc.ok        verify/drc.sh  (drc.ok only when clean)
#   build/v/lvs.rpt, build/v/lvs.ok        verify/lvs.sh  (lvs.ok only on match)
#   build/v/pex.stamp -> dr_v.pex.spice    verify/pex.tcl
#   build/v/area.txt                       verify/area.sh
# The .rpt targets record failures without stopping make, so `make check`
# reaches the tests, which read the reports and fail with the reason.

LAYOUT_SRC := $(filter-out layout/atten_try.tcl,$(wildcard layout/*.tcl)) $(wildcard compiler/lib/*.tcl)
MAGIC_RUN   = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

define layout_rules
build/$(1)/dr_$(1).gds: variants/$(1).tcl $(LAYOUT_SRC)
	@mkdir -p build/$(1)
	@VARIANT=$(1) VARIANT_FILE=$$< $(MAGIC_RUN) layout/build.tcl </dev/null >build/$(1)/layout.log 2>&1 \
	  || { grep -h '^error' build/$(1)/layout.log || tail -3 build/$(1)/layout.log; exit 1; }
	@test -s $$@ || { echo "error: layout/build.tcl wrote no $$@ (see build/$(1)/layout.log)"; exit 1; }
build/$(1)/drc.rpt: build/$(1)/dr_$(1).gds verify/drc.sh
	@JOBS=$(JOBS) verify/drc.sh $(1); rc=$$$$?; [ $$$$rc -le 1 ]
build/$(1)/drc.ok: build/$(1)/drc.rpt
	@grep -qx 'total 0' $$< || { echo "error: DRC of $(1) not clean: $$$$(grep -v total $$< | tr '\n' ' ')"; exit 1; }
	@touch $$@
build/$(1)/lvs.rpt: build/$(1)/dr_$(1).gds build/$(1)/netlist.stamp verify/lvs.sh
	@verify/lvs.sh $(1); rc=$$$$?; [ $$$$rc -le 1 ]
build/$(1)/lvs.ok: build/$(1)/lvs.rpt
	@grep -qx 'result match' $$< && grep -qx 'property_errors 0' $$< \
	  || { echo "error: LVS of $(1) does not match (see $$<)"; exit 1; }
	@touch $$@
build/$(1)/pex.stamp: build/$(1)/dr_$(1).gds verify/pex.tcl
	@VARIANT=$(1) VARIANT_FILE=variants/$(1).tcl $(MAGIC_RUN) verify/pex.tcl </dev/null >build/$(1)/pex.log 2>&1 \
	  || { grep -h '^error' build/$(1)/pex.log || tail -3 build/$(1)/pex.log; exit 1; }
	@touch $$@
build/$(1)/area.txt: build/$(1)/dr_$(1).gds verify/area.sh
	@verify/area.sh $(1) >/dev/null
endef
$(foreach v,$(VARIANTS),$(eval $(call layout_rules,$(v))))

LAYOUT_ALL = build/$(1)/dr_$(1).gds build/$(1)/lvs.rpt build/$(1)/pex.stamp build/$(1)/area.txt

# make check: one kit DRC run over a chip holding every variant (verify/drc_chip.sh)
# writes every build/<v>/drc.rpt; about 1 min on 2 cores instead of ~1 min per variant
build/chip/drc.stamp: $(foreach v,$(VARIANTS),build/$(v)/dr_$(v).gds) verify/drc_chip.sh
	@JOBS=$(JOBS) verify/drc_chip.sh $(VARIANTS); rc=$$?; [ $$rc -le 1 ]
	@touch $@
.PHONY: drc-all
drc-all: build/chip/drc.stamp                  ## kit DRC of every variant in one chip run -> build/*/drc.rpt

.PHONY: gds drc lvs pex area
gds: build/$(VARIANT)/dr_$(VARIANT).gds        ## GDS + .mag of VARIANT (Magic) into build/VARIANT/
drc: build/$(VARIANT)/drc.ok                   ## kit KLayout DRC of VARIANT (no density), build/VARIANT/drc.rpt
lvs: build/$(VARIANT)/lvs.ok                   ## kit KLayout LVS of VARIANT vs its CDL, build/VARIANT/lvs.rpt
pex: build/$(VARIANT)/pex.stamp                ## Magic extraction of VARIANT -> build/VARIANT/dr_VARIANT.pex.spice
area: build/$(VARIANT)/area.txt                ## layout area of VARIANT -> build/VARIANT/area.txt

VIEWS      += build/$(VARIANT)/dr_$(VARIANT).gds build/$(VARIANT)/drc.ok build/$(VARIANT)/lvs.ok \
              build/$(VARIANT)/pex.stamp build/$(VARIANT)/area.txt
CHECK_DEPS += $(foreach v,$(VARIANTS),$(call LAYOUT_ALL,$(v))) build/chip/drc.stamp

# ---- reports ----------------------------------------------------------------
TAP_VARIANTS := $(filter tap%,$(VARIANTS))
.PHONY: area-table layout-report
area-table: $(foreach v,$(VARIANTS),build/$(v)/area.txt)   ## docs/area.md: area per N and option, share saved, invariants
	@tclsh verify/area_table.tcl docs/area.md && echo "wrote docs/area.md"
layout-report: $(foreach v,tap1_fwd tap1_tied,build/$(v)/pex.stamp build/$(v)/netlist.stamp build/$(v)/area.txt)  ## docs/results/layout.md: Cin schematic vs extracted (ngspice .ac), area
	@mkdir -p docs/results && tclsh verify/cin.tcl docs/results/layout.md tap1_fwd tap1_tied

# ---- planted layout faults ----------------------------------------------------
FAULT_VARIANT ?= tap1_fwd
.PHONY: faults-layout
faults-layout: build/$(FAULT_VARIANT)/dr_$(FAULT_VARIANT).gds build/$(FAULT_VARIANT)/netlist.stamp  ## plant 5 layout faults in a copy of FAULT_VARIANT; one line each, caught/missed
	@JOBS=$(JOBS) verify/faults.sh $(FAULT_VARIANT)

# ---- size sweep: the generator on sizes the sizing may move to ------------------
build/cases/sweep.rpt: $(wildcard tests/cases/layout/*.tcl) $(LAYOUT_SRC) verify/size_sweep.sh verify/drc_chip.sh verify/lvs.sh
	@JOBS=$(JOBS) verify/size_sweep.sh >/dev/null; rc=$$?; [ $$rc -le 1 ]
.PHONY: layout-sweep
layout-sweep: build/cases/sweep.rpt            ## GDS + kit DRC + LVS of the size-sweep cases tests/cases/layout/*.tcl
	@cat $<
CHECK_DEPS += build/cases/sweep.rpt
