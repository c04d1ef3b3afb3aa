# Run from the source tree with GIPICAP_SPEF naming the SPEF of net fanout
read_liberty liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.lib
read_verilog tests/cases/spef/fanout.v
link_design spef_fanout
read_spef $::env(GIPICAP_SPEF)
report_parasitic_annotation -report_unannotated
report_net -digits 6 fanout
