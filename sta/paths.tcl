# The points are printed here because report_checks -format json rounds times to four digits,
# which is too coarse to hold against the SDF.
proc jl_points {tag edge} {
  global jl_input jl_output
  set ends [find_timing_paths -${edge}_from [get_ports $jl_input] -to [get_ports $jl_output] -unconstrained]
  puts "JLSTA paths $tag $edge [llength $ends]"
  foreach path_end $ends {
    foreach point [get_property $path_end points] {
      set pin [$point pin]
      set transition [$point edge]
      if {$transition eq "^"} {
        set slew [get_property $pin slew_max_rise]
      } else {
        set slew [get_property $pin slew_max_fall]
      }
      # Arrival in seconds at full precision, slew in the library's time unit
      puts "JLSTA point $tag $edge [get_full_name $pin] $transition [$point arrival] $slew"
    }
  }
}

# LIBRARIES AND NETLIST
foreach library $jl_liberty {
  read_liberty $library
}
read_verilog $jl_verilog
link_design $jl_top

# CONSTRAINTS
set_input_transition $jl_slew [get_ports $jl_input]
set_load $jl_load [get_ports $jl_output]
foreach {port load} $jl_spares {
  set_load $load [get_ports $port]
}
foreach {port level} $jl_ties {
  set_case_analysis $level [get_ports $port]
}

# PARASITICS
if {$jl_spef ne ""} {
  read_spef $jl_spef
  report_parasitic_annotation -report_unannotated > $jl_annotation
}

# CALCULATED DELAYS
foreach edge {rise fall} {
  jl_points calculated $edge
}

# LIMIT CHECKS
puts "JLSTA checks begin"
report_check_types -max_slew -max_capacitance -max_count 100000
puts "JLSTA checks end"

# SDF ROUND TRIP
write_sdf -digits $jl_sdf_digits -no_timestamp -no_version $jl_sdf
read_sdf $jl_sdf_read
foreach edge {rise fall} {
  jl_points annotated $edge
}

puts "JLSTA done"
