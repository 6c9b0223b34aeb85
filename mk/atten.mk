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
