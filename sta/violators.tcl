read_liberty $jl_liberty
read_verilog $jl_verilog
link_design slew_merge

# CONSTRAINTS
set_input_transition 10 [get_ports in]
set_load $jl_load [get_ports out]
set_case_analysis 0 [get_ports tie]

# BOTH FORMS OF THE REPORT
puts "JLSTA report full"
report_check_types -max_capacitance -max_count 10
puts "JLSTA report violators"
report_check_types -max_capacitance -violators
puts "JLSTA done"
