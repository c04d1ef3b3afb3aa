// Written in the form OpenROAD writes ports: net d driven by input port d, and output port out
// among the sinks of net fanout, whose driver pin has no capacitor line
*SPEF "ieee 1481-1999"
*DESIGN "spef_ports"
*DATE "Thu Jan 01 00:00:00 1970"
*VENDOR "gipicap"
*PROGRAM "gipicap tests"
*VERSION "1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
clk I
d I *C 0 12.5 *L 0.002
out O
pad B

*D_NET d 1.2

*CONN
*P d I
*I u1:D I *D sky130_fd_sc_hd__dfrtp_1

*CAP
1 d 0.5
2 d:1 0.7

*RES
1 d d:1 20
2 d:1 u1:D 15
*END

*D_NET fanout 4.6

*CONN
*I u2:D I *D sky130_fd_sc_hd__dfrtp_1
*P out O
*I u1:Q O *D sky130_fd_sc_hd__dfrtp_1

*CAP
1 u2:D 0.6
2 out 1.5
3 fanout:1 2.5

*RES
1 u1:Q fanout:1 12.5
2 fanout:1 u2:D 33.3
3 fanout:1 out 20
*END
