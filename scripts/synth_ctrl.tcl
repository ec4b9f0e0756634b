# hr_ctrl synthesis

yosys -import

if {$argc != 1} {
    error "usage: yosys -p \"tcl scripts/synth_ctrl.tcl BUILD_DIR\""
}
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set build_dir [lindex $argv 0]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file readable $liberty]} {
    error "cannot read $liberty"
}
file mkdir $build_dir

# Read and elaborate
# Use read_verilog and not read_slang. read_slang turns the cleared latch into a
# plain latch with logic on its gate, while read_verilog keeps the asynchronous
# clear, which maps to dlrtp.
puts "synth_ctrl: reading rtl/hr_ctrl.sv"
logger -nowarn "Latch inferred for signal"
read_verilog -sv rtl/hr_ctrl.sv
synth -top hr_ctrl -flatten

# Map to hd cells
# The lpflow cells are kept out because they are meant for power-domain
# isolation, and abc otherwise picks them for plain logic.
puts "synth_ctrl: mapping to sky130_fd_sc_hd"
dfflibmap -dont_use *lpflow* -liberty $liberty
abc -dont_use *lpflow* -liberty $liberty
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Check mapping
# Load the cells as black boxes so that check and the JSON know every pin
# direction. Boxes of unused cells are purged before writing.
read_liberty -lib $liberty
check -assert
select -assert-none {t:$*}
tee -q -o $build_dir/hr_ctrl_stat.txt stat -top hr_ctrl -liberty $liberty

# Write netlist
hierarchy -top hr_ctrl -purge_lib
write_json $build_dir/hr_ctrl.json
puts "synth_ctrl: wrote $build_dir/hr_ctrl.json and $build_dir/hr_ctrl_stat.txt"
