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
