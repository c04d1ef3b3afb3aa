*SPEF "IEEE 1481-1998"
*DESIGN "receiver_pins_top"
*DATE "Thu Jan 1 00:00:00 2025"
*VENDOR "gipicap"
*PROGRAM "receiver_pins study"
*VERSION "1.0"
*DESIGN_FLOW "PIN_CAP INPUT_ONLY"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 fanout_net
*2 driver
*3 receiver1
*4 receiver2

*D_NET *1 15.0

*CONN
*I *2:Y O *D rps_buf
*I *3:A I *D rps_buf
*I *4:A I *D rps_buf

*CAP
1 *2:Y 4.0
2 *3:A 5.5
3 *4:A 5.5

*RES
1 *2:Y *3:A 40.0
2 *2:Y *4:A 60.0
*END
