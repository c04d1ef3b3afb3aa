name = "tt_100C_1v80"
section = "tt"
vdd = 1.8
temperature = 100
pdk = "sky130A"
kit = "sky130_fd_sc_hd"
liberty = "sky130_fd_sc_hd__tt_100C_1v80.lib"
