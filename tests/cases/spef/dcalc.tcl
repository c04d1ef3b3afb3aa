# Run from the source tree: the pi model OpenSTA drives for each edge of u1 CLK -> Q on net fanout
read_liberty liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.lib
read_verilog tests/cases/spef/fanout.v
link_design spef_fanout
read_spef tests/cases/spef/fanout.spef
report_dcalc -from u1/CLK -to u1/Q -digits 6
