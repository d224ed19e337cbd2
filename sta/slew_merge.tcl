read_liberty $jl_liberty
read_verilog $jl_verilog
link_design slew_merge

# CONSTRAINTS
set_input_transition $jl_slew [get_ports in]
set_load $jl_load [get_ports out]
if {$jl_tie ne ""} {
  set_case_analysis $jl_tie [get_ports tie]
}

# OUTPUT SLEW
foreach edge {rise fall} {
  puts "JLSTA slew $edge [get_property [get_pins gate/Y] slew_max_$edge]"
}

# EDGES INTO THE OUTPUT
# with_output_to_variable runs its body in its own scope and swallows errors, so the body names
# the pin itself and the caller must check that edge lines came back.
with_output_to_variable edges { report_edges -to gate/Y }
foreach line [split $edges "\n"] {
  if {[string trim $line] ne ""} {
    puts "JLSTA edge $line"
  }
}

puts "JLSTA done"
