yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set build [file dirname $netlist]

# SOURCES
read_liberty -lib $liberty
read_slang rtl/sacra_ctrl.sv --top sacra_ctrl
hierarchy -check -top sacra_ctrl

# GENERIC SYNTHESIS
synth -top sacra_ctrl -flatten
opt -purge

# MAPPING TO THE KIT
# ABC maps against a copy of the Liberty in which a cell's area is replaced by a cost of
# one for the smallest drives, so it minimises the cell count that the controller is
# budgeted on. Larger drives cost more, or ABC would pick them freely and they leak.
set source [open $liberty r]
set copy [open $build/cell_cost.lib w]
set cost 1.0
while {[gets $source line] >= 0} {
  if {[regexp {^\s*cell \("\w+?_(\d+)"\)} $line -> drive]} {
    set cost [expr {$drive <= 1 ? 1.0 : $drive == 2 ? 1.25 : 10.0}]
  }
  regsub {^(\s*)area\s*:\s*[0-9.]+\s*;} $line "\\1area : $cost;" line
  puts $copy $line
}
close $source
close $copy

dfflibmap -liberty $liberty
abc -liberty $build/cell_cost.lib -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# Ports that share a net get a buffer, so the SPICE netlist needs no shorts.
insbuf -buf sky130_fd_sc_hd__buf_1 A X

# NETLIST AND CELL COUNT
tee -o $build/sacra_ctrl.stat stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
