// Written by Gipicap; do not edit. Run: gipicap nets --corner tt_025C_1v80, seeds tests/cases/nets/seeds.toml, wire RC $FLOW_HOME/platforms/sky130hd/setRC.tcl, pin capacitance from liberty/tt_025C_1v80 and, for a cell left out of it, left-out/tt_025C_1v80. Wire capacitance only; the receivers' pins are in their Liberty.
*SPEF "IEEE 1481-1998"
*DESIGN "nets_short"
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

*D_NET c_dlclkp_4 4

*CONN
*I c_dlclkp_4_u0:GCLK O *D sky130_fd_sc_hd__dlclkp_4
*I c_dlclkp_4_u1:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I c_dlclkp_4_u2:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I c_dlclkp_4_u3:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I c_dlclkp_4_u4:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I c_dlclkp_4_u5:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I c_dlclkp_4_u6:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I c_dlclkp_4_u7:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I c_dlclkp_4_u8:CLK I *D sky130_fd_sc_hd__dfrtp_1

*CAP
1 c_dlclkp_4_u0:GCLK 0.02805379451
2 c_dlclkp_4_u1:CLK 0.02565685276
3 c_dlclkp_4_u2:CLK 0.1035025796
4 c_dlclkp_4_u3:CLK 0.1088931639
5 c_dlclkp_4_u4:CLK 0.06519453106
6 c_dlclkp_4_u5:CLK 0.06288389155
7 c_dlclkp_4_u6:CLK 0.04822839156
8 c_dlclkp_4_u7:CLK 0.06785035973
9 c_dlclkp_4_u8:CLK 0.02423025856
10 c_dlclkp_4:1 0.02805379451
11 c_dlclkp_4:2 0.1428156646
12 c_dlclkp_4:3 0.1428156646
13 c_dlclkp_4:4 0.2089399317
14 c_dlclkp_4:5 0.2089399317
15 c_dlclkp_4:6 0.1423522064
16 c_dlclkp_4:7 0.1423522064
17 c_dlclkp_4:8 0.17523629
18 c_dlclkp_4:9 0.17523629
19 c_dlclkp_4:10 0.09498804252
20 c_dlclkp_4:11 0.09498804252
21 c_dlclkp_4:12 0.02565685276
22 c_dlclkp_4:13 0.08676303552
23 c_dlclkp_4:14 0.08676303552
24 c_dlclkp_4:15 0.1035025796
25 c_dlclkp_4:16 0.09903189758
26 c_dlclkp_4:17 0.09903189758
27 c_dlclkp_4:18 0.1088931639
28 c_dlclkp_4:19 0.06981674347
29 c_dlclkp_4:20 0.06981674347
30 c_dlclkp_4:21 0.06519453106
31 c_dlclkp_4:22 0.1280629636
32 c_dlclkp_4:23 0.1280629636
33 c_dlclkp_4:24 0.06288389155
34 c_dlclkp_4:25 0.1119946033
35 c_dlclkp_4:26 0.1119946033
36 c_dlclkp_4:27 0.04822839156
37 c_dlclkp_4:28 0.05539022344
38 c_dlclkp_4:29 0.05539022344
39 c_dlclkp_4:30 0.06785035973
40 c_dlclkp_4:31 0.1501145747
41 c_dlclkp_4:32 0.1501145747
42 c_dlclkp_4:33 0.02423025856

*RES
1 c_dlclkp_4_u0:GCLK c_dlclkp_4:1 26.85977711
2 c_dlclkp_4:1 c_dlclkp_4:2 9.249146
3 c_dlclkp_4:2 c_dlclkp_4:3 1.479566143
4 c_dlclkp_4:3 c_dlclkp_4:4 4.5
5 c_dlclkp_4:4 c_dlclkp_4:5 2.738873328
6 c_dlclkp_4:5 c_dlclkp_4:6 4.5
7 c_dlclkp_4:6 c_dlclkp_4:7 1.474764729
8 c_dlclkp_4:7 c_dlclkp_4:8 4.5
9 c_dlclkp_4:8 c_dlclkp_4:9 2.297071683
10 c_dlclkp_4:7 c_dlclkp_4:10 4.5
11 c_dlclkp_4:10 c_dlclkp_4:11 1.245143587
12 c_dlclkp_4:11 c_dlclkp_4:12 13.749146
13 c_dlclkp_4:12 c_dlclkp_4_u1:CLK 24.56485329
14 c_dlclkp_4:7 c_dlclkp_4:13 4.5
15 c_dlclkp_4:13 c_dlclkp_4:14 1.137326704
16 c_dlclkp_4:14 c_dlclkp_4:15 13.749146
17 c_dlclkp_4:15 c_dlclkp_4_u2:CLK 99.09733303
18 c_dlclkp_4:3 c_dlclkp_4:16 4.5
19 c_dlclkp_4:16 c_dlclkp_4:17 1.298152156
20 c_dlclkp_4:17 c_dlclkp_4:18 13.749146
21 c_dlclkp_4:18 c_dlclkp_4_u3:CLK 104.2584849
22 c_dlclkp_4:9 c_dlclkp_4:19 4.5
23 c_dlclkp_4:19 c_dlclkp_4:20 0.7232994372
24 c_dlclkp_4:20 c_dlclkp_4:21 9.249146
25 c_dlclkp_4:21 c_dlclkp_4_u4:CLK 62.41974048
26 c_dlclkp_4:5 c_dlclkp_4:22 4.5
27 c_dlclkp_4:22 c_dlclkp_4:23 1.326728588
28 c_dlclkp_4:23 c_dlclkp_4:24 9.249146
29 c_dlclkp_4:24 c_dlclkp_4_u5:CLK 60.20744573
30 c_dlclkp_4:7 c_dlclkp_4:25 4.5
31 c_dlclkp_4:25 c_dlclkp_4:26 1.468072805
32 c_dlclkp_4:26 c_dlclkp_4:27 13.749146
33 c_dlclkp_4:27 c_dlclkp_4_u6:CLK 46.17570885
34 c_dlclkp_4:3 c_dlclkp_4:28 4.5
35 c_dlclkp_4:28 c_dlclkp_4:29 0.726078564
36 c_dlclkp_4:29 c_dlclkp_4:30 13.749146
37 c_dlclkp_4:30 c_dlclkp_4_u7:CLK 64.96253254
38 c_dlclkp_4:5 c_dlclkp_4:31 4.5
39 c_dlclkp_4:31 c_dlclkp_4:32 1.555182639
40 c_dlclkp_4:32 c_dlclkp_4:33 9.249146
41 c_dlclkp_4:33 c_dlclkp_4_u8:CLK 23.19897738
*END
