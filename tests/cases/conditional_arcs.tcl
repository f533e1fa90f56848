# a22oi_4 A1 to Y with the side inputs tied to one state, and with B1 left free
read_liberty $::env(LIBERTY)
read_verilog [file join [file dirname [info script]] conditional_arcs.v]
link_design conditional_arcs
set_input_transition 0.1 [all_inputs]
foreach output {tied free} {
  set path [lindex [find_timing_paths -unconstrained -from [get_ports a] -to [get_ports $output]] 0]
  set arrival [get_property [lindex [get_property $path points] end] arrival]
  puts "$output [format %.4f $arrival]"
}
