// a net of the SPEF unit tests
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

*D_NET fanout 7.8

*CONN
*I u1:Q O *D sky130_fd_sc_hd__dfrtp_1
*I u2:D I *D sky130_fd_sc_hd__dfrtp_1
*I u3:D I *D sky130_fd_sc_hd__dfrtp_1

*CAP
1 u1:Q 0.8
2 u2:D 0.6
3 u3:D 0.9
4 fanout:1 1.25
5 fanout:2 2.5
6 fanout:10 1.75

*RES
1 u1:Q fanout:1 12.5
2 fanout:1 fanout:2 40
3 fanout:2 u2:D 33.3
4 fanout:2 fanout:10 27
5 fanout:10 u3:D 18.75
*END
