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
