// fanout.spef in PF and KOHM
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
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET fanout 0.0078

*CONN
*I u1:Q O *D sky130_fd_sc_hd__dfrtp_1
*I u2:D I *D sky130_fd_sc_hd__dfrtp_1
*I u3:D I *D sky130_fd_sc_hd__dfrtp_1

*CAP
1 u1:Q 0.0008
2 u2:D 0.0006
3 u3:D 0.0009
4 fanout:1 0.00125
5 fanout:2 0.0025
6 fanout:10 0.00175

*RES
1 u1:Q fanout:1 0.0125
2 fanout:1 fanout:2 0.04
3 fanout:2 u2:D 0.0333
4 fanout:2 fanout:10 0.027
5 fanout:10 u3:D 0.01875
*END
