SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SC_HD_LIBERTY := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: gates

# GATE NETLIST
gates: build/gate/sacra_ctrl.spice

build/gate/sacra_ctrl.v: rtl/sacra_ctrl.sv scripts/synth.tcl
	@mkdir -p $(@D)
	LIBERTY=$(SC_HD_LIBERTY) NETLIST=$@ TMPDIR=/tmp yosys -q -l $(@D)/synth.log -c scripts/synth.tcl
	@grep -E '^ +[0-9]+ .*cells$$' $(@D)/sacra_ctrl.stat

build/gate/sacra_ctrl.spice: build/gate/sacra_ctrl.v scripts/gate_spice.py
	python3 scripts/gate_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice > $@
