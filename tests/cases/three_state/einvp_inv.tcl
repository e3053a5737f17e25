read_liberty {{liberty}}
read_verilog {{netlist}}
link_design einvp_inv

create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.05 [get_nets z]
set_load 0.005 [get_ports y]

puts "== disable rise to y"
report_checks -fall_from te -rise_to y -fields {slew} -digits 5
puts "== disable fall to y"
report_checks -fall_from te -fall_to y -fields {slew} -digits 5
puts "== max slew"
report_check_types -max_slew -digits 5
puts "== max slew violators"
report_check_types -max_slew -violators -digits 5
puts "== end"
