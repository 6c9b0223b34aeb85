# atten.mk -- the -9 dB T attenuator pad (variant att9): loss/flatness bench.
# Report: build/att9/att/att_check.txt (hand-written netlist, and the extracted
# build/att9/dr_att9.pex.spice when it has been built).

ATT_VARIANT := att9

.PHONY: att-check
att-check: build/$(ATT_VARIANT)/netlist.stamp  ## T pad loss at 1/2.4/6 GHz and flatness over res corners (build/att9/att/)
	@mkdir -p build/$(ATT_VARIANT)/att
	@rc=0; tclsh benches/att_check.tcl $(ATT_VARIANT) >build/$(ATT_VARIANT)/att/att_check.txt 2>&1 || rc=$$?; \
	  cat build/$(ATT_VARIANT)/att/att_check.txt; exit $$rc

CHECK_DEPS += build/$(ATT_VARIANT)/netlist.stamp

# ---- stand-alone layout try-out (until layout/build.tcl draws att9) ---------
ATT_TRY   := build/$(ATT_VARIANT)/try
ATT_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: att-layout-drc
$(ATT_TRY)/dr_$(ATT_VARIANT).gds: layout/atten.tcl layout/atten_try.tcl variants/$(ATT_VARIANT).tcl $(wildcard compiler/lib/*.tcl)
	@ATT_VARIANT=$(ATT_VARIANT) ATT_PEX=1 $(ATT_MAGIC) layout/atten_try.tcl </dev/null >$(ATT_TRY).magic.log 2>&1
	@grep "^atten_try" $(ATT_TRY).magic.log; test -s $@ || { echo "error: no $@ (see $(ATT_TRY).magic.log)"; exit 1; }
att-layout-drc: $(ATT_TRY)/dr_$(ATT_VARIANT).gds  ## att9 pad via layout/atten_try.tcl + kit DRC (no density) into build/att9/try/
	@rm -rf $(ATT_TRY)/drc
	@$(PYTHON_EXE) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=$< \
	  --topcell=dr_$(ATT_VARIANT) --run_dir=$(ATT_TRY)/drc --mp=$(JOBS) --no_density >$(ATT_TRY)/drc.log 2>&1; \
	  if grep -q "DRC Check Passed" $(ATT_TRY)/drc.log; then echo "att9 kit DRC: clean"; \
	  else grep -i "violated" $(ATT_TRY)/drc.log; echo "error: att9 kit DRC violations (see $(ATT_TRY)/drc/)"; exit 1; fi

# ---- Verilog-A model of the T pad (model/daisy_att.va) ------------------------
# daisy_att.osdi  openvaf of model/daisy_att.va
# params.tcl      R, tc from DC at -40/27/85 C and caps from AC (model/att_fit.tcl),
#                 with dr_att9_model.spice (modelcard + wrapper, the cell's pins)
# accuracy.txt    |S21| model vs extracted netlist (model/att_accuracy.tcl)
# planted.txt     the same with r3 * 0.6 (a deliberately wrong parameter t_41 must see fail)
ATT_M       := build/$(ATT_VARIANT)/model
ATT_MSRC    := model/sim.tcl model/accuracy.tcl model/att_fit.tcl spec/spec.tcl variants/$(ATT_VARIANT).tcl \
               compiler/daisy.tcl $(wildcard compiler/lib/*.tcl)
ATT_NETS    := build/$(ATT_VARIANT)/netlist.stamp build/$(ATT_VARIANT)/pex.stamp
ATT_MODEL   := $(ATT_M)/daisy_att.osdi $(ATT_M)/params.tcl $(ATT_M)/accuracy.txt $(ATT_M)/planted.txt

$(ATT_M)/daisy_att.osdi: model/daisy_att.va
	@mkdir -p $(dir $@)
	@openvaf $< -o $@ >$(ATT_M)/openvaf.log 2>&1 \
	  || { echo "error: openvaf failed on $< (see $(ATT_M)/openvaf.log)"; exit 1; }
$(ATT_M)/params.tcl: $(ATT_NETS) $(ATT_MSRC)
	@mkdir -p $(dir $@)
	@tclsh model/att_fit.tcl variants/$(ATT_VARIANT).tcl $(ATT_M) >$(ATT_M)/fit.log 2>&1 \
	  || { grep error $(ATT_M)/fit.log; exit 1; }
$(ATT_M)/dr_$(ATT_VARIANT)_model.spice: $(ATT_M)/params.tcl
	@test -s $@ || { echo "error: model/att_fit.tcl wrote no $@"; exit 1; }
$(ATT_M)/accuracy.txt: $(ATT_M)/params.tcl $(ATT_M)/dr_$(ATT_VARIANT)_model.spice $(ATT_M)/daisy_att.osdi model/att_accuracy.tcl
	@tclsh model/att_accuracy.tcl variants/$(ATT_VARIANT).tcl build/$(ATT_VARIANT) $@ >/dev/null
$(ATT_M)/planted.txt: $(ATT_M)/params.tcl $(ATT_M)/dr_$(ATT_VARIANT)_model.spice $(ATT_M)/daisy_att.osdi model/att_accuracy.tcl
	@tclsh model/att_accuracy.tcl variants/$(ATT_VARIANT).tcl build/$(ATT_VARIANT) $@ 'r3*=0.6' >/dev/null

.PHONY: att-model
att-model: $(ATT_MODEL)  ## Verilog-A model of the att9 pad: fit, OSDI, |S21| accuracy and planted fault (build/att9/model/)
	@grep -h '^worst' $(ATT_M)/accuracy.txt | sed 's/^/accuracy: /'
	@grep -h '^worst' $(ATT_M)/planted.txt | sed 's/^/planted (r3*=0.6): /'

# ---- datasheet (docs/datasheet/att9.md) ----------------------------------------
# `make VARIANT=att9 datasheet` (mk/datasheet.mk) needs only this stamp.
ATT_DS_SRC  := datasheet/att_datasheet.tcl benches/att_check.tcl benches/att_tb_sparam.spice spec/spec.tcl \
               variants/$(ATT_VARIANT).tcl compiler/daisy.tcl $(wildcard compiler/lib/*.tcl)
build/$(ATT_VARIANT)/datasheet.stamp: $(ATT_NETS) build/$(ATT_VARIANT)/area.txt $(ATT_M)/accuracy.txt $(ATT_M)/params.tcl $(ATT_DS_SRC)
	@tclsh datasheet/att_datasheet.tcl $(ATT_VARIANT) docs/datasheet/$(ATT_VARIANT).md
	@touch $@

ifeq ($(VARIANT),att9)
VIEWS += $(ATT_MODEL) build/$(ATT_VARIANT)/datasheet.stamp
endif
CHECK_DEPS += $(ATT_M)/accuracy.txt $(ATT_M)/planted.txt
