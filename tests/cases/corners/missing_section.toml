name = "tt_025C_1v80"
vdd = 1.8
temperature = 25
pdk = "sky130A"
kit = "sky130_fd_sc_hd"
liberty = "sky130_fd_sc_hd__tt_025C_1v80.lib"
