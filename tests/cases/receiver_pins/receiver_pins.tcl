set study_dir [file dirname [info script]]
set spef_file $::env(RECEIVER_PINS_SPEF)

read_liberty $study_dir/receiver_pins_study.lib
read_verilog $study_dir/receiver_pins.v
link_design receiver_pins_top
read_spef $spef_file

set_input_transition 0.05 [get_ports in]

puts "spef $spef_file"
report_units
report_net -digits 6 fanout_net
report_dcalc -from driver/A -to driver/Y -digits 6
