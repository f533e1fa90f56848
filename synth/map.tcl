yosys -import

if {$argc != 3} {
    error "usage: yosys -c map.tcl -- DESIGN LIBRARY NETLIST"
}
lassign $argv design library netlist

read_liberty -lib $library
read_verilog $design
synth -auto-top -flatten
abc -liberty $library
opt_clean
hierarchy -check
check -assert
write_json $netlist
