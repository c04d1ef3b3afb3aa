// openroad_name_map.spef with a pin of instance *48, which the *NAME_MAP lacks
*SPEF "ieee 1481-1999"
*DESIGN "spef_name_map"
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
*12 data_q[3]
*45 launch\.out\[3\]\$_DFF_P_
*46 u2
*47 _119_/_177_

*PORTS
clk I

*D_NET *12 0.0052

*CONN
*I *46:D I *D sky130_fd_sc_hd__dfrtp_1
*I u3\[1\]:D I *D sky130_fd_sc_hd__dfxbp_2
*I *48:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I *45:Q O *D sky130_fd_sc_hd__dfrtp_1

*CAP
1 *46:D 0.0006
2 u3\[1\]:D 0
3 *47:SCD 0.0004
4 *12:3 0.0021
5 *12:7 0.0015
6 *12:3 *1:2 0.0006

*RES
1 *45:Q *12:3 12.5
2 *12:3 *12:7 40
3 *12:7 *46:D 33.3
4 *12:7 u3\[1\]:D 18.75
5 *12:3 *47:SCD 21
*END
