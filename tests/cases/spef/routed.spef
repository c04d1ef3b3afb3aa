// Written in the form OpenROAD's write_spef gives a routed sky130hd design: net names and
// instances by index, ports by name, no capacitor line at a driver pin, coupling capacitors in
// the *D_NET of both nets. Wires at the per-micron RC of the flow's sky130hd setRC.tcl; q runs
// 137 um of met1 and met2.
*SPEF "ieee 1481-1999"
*DESIGN "spef_routed"
*DATE "Thu Jan 01 00:00:00 1970"
*VENDOR "gipicap"
*PROGRAM "gipicap tests"
*VERSION "1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 clk
*2 d
*3 q
*4 rst_n
*5 capture_a
*6 capture_b
*7 capture_c
*8 launch

*PORTS
clk I
d I
q O
rst_n I

*D_NET *1 0.0221147
*CONN
*P clk I
*I *5:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I *6:CLK I *D sky130_fd_sc_hd__dfxbp_2
*I *7:CLK I *D sky130_fd_sc_hd__sdfxtp_4
*I *8:CLK I *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 clk 0.00429924
2 *5:CLK 0
3 *6:CLK 0
4 *7:CLK 0
5 *8:CLK 0
6 *1:1 0.00752367
7 *1:2 0.00189613
8 *1:3 0.000861875
9 *1:4 0.00103425
10 *1:5 0.00322443
11 *1:6 0.00163756
12 *1:7 0.0006895
13 *1:8 0.000948063
*RES
1 clk *1:1 6.268
2 *1:1 *1:2 7.86879
3 *1:2 *1:3 8.929
4 *1:3 *8:CLK 9.24915
5 *1:2 *1:4 10.7148
6 *1:4 *5:CLK 9.24915
7 *1:1 *1:5 4.701
8 *1:5 *1:6 7.86879
9 *1:6 *1:7 7.1432
10 *1:7 *6:CLK 9.24915
11 *1:6 *1:8 9.8219
12 *1:8 *7:CLK 9.24915
*END

*D_NET *2 0.00444007
*CONN
*P d I
*I *8:D I *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 d 0.00170291
2 *8:D 0
3 *2:1 0.00170291
4 *2:2 0.000517125
5 *2:3 0.000517125
*RES
1 d *2:1 22.3225
2 *2:1 *2:2 4.5
3 *2:2 *2:3 5.3574
4 *2:3 *8:D 9.24915
*END

*D_NET *3 0.0216531
*CONN
*P q O
*I *5:D I *D sky130_fd_sc_hd__dfrtp_1
*I *6:D I *D sky130_fd_sc_hd__dfxbp_2
*I *7:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I *8:Q O *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 q 0.000681165
2 *5:D 0
3 *6:D 0
4 *7:SCD 0
5 *3:1 0.00258562
6 *3:2 0.00387844
7 *3:10 0.00129281
8 *3:3 0.00299713
9 *3:4 0.00422322
10 *3:5 0.00103425
11 *3:6 0.00103425
12 *3:7 0.00190726
13 *3:8 0.0006895
14 *3:9 0.0006895
15 *3:3 *4:1 0.00035
16 *4:2 *3:4 0.00021
17 *3:6 *5:RESET_B 8e-05
*RES
1 *8:Q *3:1 9.24915
2 *3:1 *3:2 26.787
3 *3:2 *3:10 13.3935
4 *3:10 *7:SCD 9.24915
5 *3:2 *3:3 4.5
6 *3:3 *3:4 39.2876
7 *3:4 *3:5 4.5
8 *3:5 *3:6 10.7148
9 *3:6 *5:D 9.24915
10 *3:4 *3:7 16.0722
11 *3:7 *3:8 4.5
12 *3:8 *3:9 7.1432
13 *3:9 *6:D 9.24915
14 *3:7 q 8.929
*END

*D_NET *4 0.0141159
*CONN
*P rst_n I
*I *5:RESET_B I *D sky130_fd_sc_hd__dfrtp_1
*I *8:RESET_B I *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 rst_n 0.00136233
2 *5:RESET_B 0
3 *8:RESET_B 0
4 *4:1 0.00374641
5 *4:2 0.00442757
6 *4:3 0.000517125
7 *4:4 0.000517125
8 *4:5 0.0020435
9 *4:6 0.000430937
10 *4:7 0.000430937
11 *3:3 *4:1 0.00035
12 *4:2 *3:4 0.00021
13 *3:6 *5:RESET_B 8e-05
*RES
1 rst_n *4:1 17.858
2 *4:1 *4:2 31.2515
3 *4:2 *4:3 4.5
4 *4:3 *4:4 5.3574
5 *4:4 *8:RESET_B 9.24915
6 *4:2 *4:5 26.787
7 *4:5 *4:6 4.5
8 *4:6 *4:7 4.4645
9 *4:7 *5:RESET_B 9.24915
*END
