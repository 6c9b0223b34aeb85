# views.mk -- xschem symbol/schematic, Verilog-A model, LEF (views/, model/).
# Heavy outputs go to build/<v>/; committed copies under views/<v>/.

XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_RUN  = xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1'
COMPILER   := compiler/daisy.tcl $(wildcard compiler/lib/*.tcl)
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# ---- xschem -----------------------------------------------------------------
# one pattern rule cannot name the variant twice (dr_%), so rules per variant
define xschem_rules
build/$(1)/xschem/dr_$(1).sym: variants/$(1).tcl views/xschem.tcl $(COMPILER)
	@tclsh views/xschem.tcl sym $$< $$@
build/$(1)/xschem/dr_$(1).sch: variants/$(1).tcl views/xschem.tcl $(COMPILER)
	@tclsh views/xschem.tcl sch $$< $$@
# the symbol sits beside the schematic so xschem takes the pin order from it
build/$(1)/xschem/dr_$(1).spice: build/$(1)/xschem/dr_$(1).sch build/$(1)/xschem/dr_$(1).sym
	@cd $$(dir $$@) && $(XSCHEM_RUN) -o . -N $$(notdir $$@) $$(notdir $$<) >xschem.log 2>&1 \
	  || { echo "error: xschem netlisting of $$< failed (see $$(dir $$@)xschem.log)"; exit 1; }
	@test -s $$@ || { echo "error: xschem wrote no $$@"; exit 1; }
endef
$(foreach v,$(VARIANTS),$(eval $(call xschem_rules,$(v))))

.PHONY: symbol symbol-update
symbol: $(B)/netlist.stamp $(B)/xschem/dr_$(VARIANT).spice  ## xschem symbol + schematic + netlist of VARIANT into build/VARIANT/xschem/
symbol-update: $(B)/xschem/dr_$(VARIANT).sym  ## copy the generated symbol to views/VARIANT/ (commit it)
	@mkdir -p views/$(VARIANT) && cp $< views/$(VARIANT)/dr_$(VARIANT).sym

VIEWS      += $(B)/xschem/dr_$(VARIANT).spice
CHECK_DEPS += $(foreach v,$(VARIANTS),build/$(v)/netlist.stamp build/$(v)/xschem/dr_$(v).spice)

# ---- Verilog-A model (every tap variant: N stages, pair) ---------------------
# The fitted modelcard views/<v>/dr_<v>_model.spice (two .model lines of
# model/daisy_tap.va and the wrapper subcircuit with the cell's pins) is a
# committed view: fitting costs 10-20 CPU-min a variant, so `make model`
# (one variant) or `make models` (all) refits it and copies it there, and
# everything else -- `make`, `make check` -- checks the committed card
# against fresh transistor runs of the extracted layout.
# tran.txt    transistor runs at the sampled points (extracted netlist; pex.stamp
#             is mk/layout.mk's), model/accuracy.tcl tran
# params.tcl  fit from DC/AC transistor runs + calibration (model/fit.tcl), with
#             build/<v>/model/dr_<v>_model.spice
# accuracy.txt / planted.txt   committed card vs tran.txt; planted = vt0 + 0.1 V
#             (a deliberately wrong parameter that t_41 must see fail)
MODEL_VARIANTS := $(filter-out att%,$(VARIANTS))
# make check gates every variant's model (tests/t_41_model_accuracy)
MODEL_CHECK    := $(MODEL_VARIANTS)
export T41_REQUIRED := $(MODEL_CHECK) att9
MODEL_SRC      := model/sim.tcl model/accuracy.tcl spec/spec.tcl $(COMPILER)
model_card      = views/$(1)/dr_$(1)_model.spice
define model_rules
build/$(1)/model/daisy_tap.osdi: model/daisy_tap.va
	@mkdir -p $$(dir $$@)
	@openvaf $$< -o $$@ >build/$(1)/model/openvaf.log 2>&1 \
	  || { echo "error: openvaf failed on $$< (see build/$(1)/model/openvaf.log)"; exit 1; }
build/$(1)/model/tran.txt: build/$(1)/netlist.stamp build/$(1)/pex.stamp $(MODEL_SRC)
	@mkdir -p $$(dir $$@)
	@tclsh model/accuracy.tcl tran variants/$(1).tcl build/$(1)
build/$(1)/model/params.tcl: build/$(1)/model/tran.txt build/$(1)/model/daisy_tap.osdi model/fit.tcl $(MODEL_SRC)
	@tclsh model/fit.tcl variants/$(1).tcl build/$(1)/model >build/$(1)/model/fit.log 2>&1 \
	  || { cat build/$(1)/model/fit.log | grep error; exit 1; }
$(call model_card,$(1)):
	@echo "error: $$@ missing; fit it with make model VARIANT=$(1)"; exit 1
build/$(1)/model/accuracy.txt: $(call model_card,$(1)) build/$(1)/model/tran.txt build/$(1)/model/daisy_tap.osdi
	@tclsh model/accuracy.tcl model variants/$(1).tcl build/$(1) $$@ >/dev/null
build/$(1)/model/planted.txt: $(call model_card,$(1)) build/$(1)/model/tran.txt build/$(1)/model/daisy_tap.osdi
	@tclsh model/accuracy.tcl model variants/$(1).tcl build/$(1) $$@ vt0+=0.1 only=z27,a27_03,zm40,am40_03 >/dev/null
.PHONY: model-fit-$(1)
model-fit-$(1): build/$(1)/model/params.tcl
	@mkdir -p views/$(1) && cp build/$(1)/model/dr_$(1)_model.spice $(call model_card,$(1))
endef
$(foreach v,$(MODEL_VARIANTS),$(eval $(call model_rules,$(v))))
MODEL_ALL = build/$(1)/model/accuracy.txt build/$(1)/model/planted.txt

.PHONY: model models
# refit, copy the card to views/ (commit it), then check it
models: $(addprefix model-fit-,$(MODEL_VARIANTS))  ## refit every variant's Verilog-A model into views/<v>/ and check it (long; make -j)
	@$(MAKE) --no-print-directory $(foreach v,$(MODEL_VARIANTS) att9,$(call MODEL_ALL,$(v)))
	@tclsh model/report.tcl docs/results/models.md && cat docs/results/models.md
# the attenuator's model rules (same outputs, model/daisy_att.va) are mk/atten.mk's
model: $(if $(filter att%,$(VARIANT)),,model-fit-$(VARIANT))  ## refit VARIANT's Verilog-A model into views/VARIANT/ (commit it) and check it against the extracted transistor runs
	@$(MAKE) --no-print-directory $(call MODEL_ALL,$(VARIANT))
	@grep -h '^worst' $(B)/model/accuracy.txt

# ---- LEF ---------------------------------------------------------------------
define lef_rules
build/$(1)/dr_$(1).lef: build/$(1)/dr_$(1).gds views/lef.tcl views/gds_bbox.py
	@bb=$$$$($(PYTHON_EXE) views/gds_bbox.py $$<) || { echo "error: no bbox of $$<"; exit 1; }; \
	  LEF_BBOX="$$$$bb" VARIANT=$(1) magic -dnull -noconsole -rcfile $(MAGICRC) views/lef.tcl </dev/null >build/$(1)/lef.log 2>&1; \
	  grep -h '^error' build/$(1)/lef.log && exit 1; test -s $$@ \
	  || { echo "error: views/lef.tcl wrote no $$@ (see build/$(1)/lef.log)"; exit 1; }
endef
$(foreach v,$(VARIANTS),$(eval $(call lef_rules,$(v))))

.PHONY: lef lef-update
lef: build/$(VARIANT)/dr_$(VARIANT).lef     ## LEF abstract of VARIANT (Magic) -> build/VARIANT/dr_VARIANT.lef
lef-update: build/$(VARIANT)/dr_$(VARIANT).lef  ## copy the built LEF to views/VARIANT/ (commit it for signed-off variants)
	@mkdir -p views/$(VARIANT) && cp $< views/$(VARIANT)/

VIEWS      += build/$(VARIANT)/dr_$(VARIANT).lef
VIEWS      += $(call MODEL_ALL,$(VARIANT))
CHECK_DEPS += $(foreach v,$(MODEL_CHECK),$(call MODEL_ALL,$(v))) $(foreach v,$(VARIANTS),build/$(v)/dr_$(v).lef)
