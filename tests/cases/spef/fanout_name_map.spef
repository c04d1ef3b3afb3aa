// fanout.spef with its net and instance names in a *NAME_MAP
*SPEF "IEEE 1481-1998"
*DESIGN "spef_fanout"
*DATE "Thu Jan 01 00:00:00 1970"
*VENDOR "gipicap"
*PROGRAM "gipicap"
*VERSION "1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 fanout
*2 u1
*3 u2
*4 u3

*D_NET *1 7.8

*CONN
*I *2:Q O *D sky130_fd_sc_hd__dfrtp_1
*I *3:D I *D sky130_fd_sc_hd__dfrtp_1
*I *4:D I *D sky130_fd_sc_hd__dfrtp_1

*CAP
1 *2:Q 0.8
2 *3:D 0.6
3 *4:D 0.9
4 *1:1 1.25
5 *1:2 2.5
6 *1:10 1.75

*RES
1 *2:Q *1:1 12.5
2 *1:1 *1:2 40
3 *1:2 *3:D 33.3
4 *1:2 *1:10 27
5 *1:10 *4:D 18.75
*END
