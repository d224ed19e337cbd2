# LIBRARIES AND NETLIST
foreach library $jl_liberty {
  read_liberty $library
}
read_verilog $jl_verilog
link_design $jl_top

# CONSTRAINTS
# A propagated clock takes its slew from the port, as the launching register sees it in ngspice
create_clock -name clk -period $jl_period [get_ports $jl_clock]
set_propagated_clock [all_clocks]
set_input_transition $jl_slew [get_ports $jl_clock]
set_input_transition $jl_slew [get_ports $jl_data]
set_input_delay 0 -clock clk [get_ports $jl_data]
set_load $jl_load [get_ports $jl_output]

# DATA ARRIVAL
# The capturing D has no setup check yet, so its paths are unconstrained; they start at the launching QN, with
# the arrival counted from the clock's edge at the port
foreach edge {rise fall} {
  set ends [find_timing_paths -${edge}_through [get_pins $jl_launch] -to [get_pins $jl_capture] -unconstrained]
  puts "JLSTA paths calculated $edge [llength $ends]"
  foreach path_end $ends {
    foreach point [get_property $path_end points] {
      set pin [$point pin]
      set transition [$point edge]
      if {$transition eq "^"} {
        set slew [get_property $pin slew_max_rise]
      } else {
        set slew [get_property $pin slew_max_fall]
      }
      puts "JLSTA point calculated $edge [get_full_name $pin] $transition [$point arrival] $slew"
    }
  }
}

# LIMIT CHECKS
puts "JLSTA checks begin"
report_check_types -max_slew -max_capacitance -max_count 100000
puts "JLSTA checks end"

puts "JLSTA done"
