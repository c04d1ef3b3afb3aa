// Written by Gipicap; do not edit. Run: gipicap nets --corner tt_025C_1v80, seeds tests/cases/nets/seeds.toml, wire RC $FLOW_HOME/platforms/sky130hd/setRC.tcl, pin capacitance from liberty/tt_025C_1v80. Wire capacitance only; the receivers' pins are in their Liberty. Each run is as long as max_capacitance and default_max_transition allow, as Gipicap's Ceff stage times it at an input slew of 0.1 on the crossing tables and r_DS seeds of liberty/tt_025C_1v80.
*SPEF "IEEE 1481-1998"
*DESIGN "nets_long"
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

*D_NET l_dfrtp_1_0 135.7641532

*CONN
*I l_dfrtp_1_0_u0:Q O *D sky130_fd_sc_hd__dfrtp_1
*I l_dfrtp_1_0_u1:D I *D sky130_fd_sc_hd__dlxtn_2
*I l_dfrtp_1_0_u2:D I *D sky130_fd_sc_hd__dfxbp_2
*I l_dfrtp_1_0_u3:D I *D sky130_fd_sc_hd__dfxbp_2

*CAP
1 l_dfrtp_1_0_u0:Q 0.07763190488
2 l_dfrtp_1_0_u1:D 0.03674454986
3 l_dfrtp_1_0_u2:D 0.06390241909
4 l_dfrtp_1_0_u3:D 0.04661024672
5 l_dfrtp_1_0:1 0.07763190488
6 l_dfrtp_1_0:2 4.102060228
7 l_dfrtp_1_0:3 8.204120456
8 l_dfrtp_1_0:4 8.204120456
9 l_dfrtp_1_0:5 8.204120456
10 l_dfrtp_1_0:6 8.204120456
11 l_dfrtp_1_0:7 8.204120456
12 l_dfrtp_1_0:8 7.284304556
13 l_dfrtp_1_0:9 6.364488656
14 l_dfrtp_1_0:10 7.257837381
15 l_dfrtp_1_0:11 8.151186106
16 l_dfrtp_1_0:12 8.151186106
17 l_dfrtp_1_0:13 8.151186106
18 l_dfrtp_1_0:14 8.151186106
19 l_dfrtp_1_0:15 8.151186106
20 l_dfrtp_1_0:16 8.151186106
21 l_dfrtp_1_0:17 8.151186106
22 l_dfrtp_1_0:18 8.151186106
23 l_dfrtp_1_0:19 4.075593053
24 l_dfrtp_1_0:20 0.03674454986
25 l_dfrtp_1_0:21 0.06390241909
26 l_dfrtp_1_0:22 0.04661024672

*RES
1 l_dfrtp_1_0_u0:Q l_dfrtp_1_0:1 74.32775842
2 l_dfrtp_1_0:1 l_dfrtp_1_0:2 9.249146
3 l_dfrtp_1_0:2 l_dfrtp_1_0:3 42.49722498
4 l_dfrtp_1_0:3 l_dfrtp_1_0:4 42.49722498
5 l_dfrtp_1_0:4 l_dfrtp_1_0:5 42.49722498
6 l_dfrtp_1_0:5 l_dfrtp_1_0:6 42.49722498
7 l_dfrtp_1_0:6 l_dfrtp_1_0:7 42.49722498
8 l_dfrtp_1_0:7 l_dfrtp_1_0:8 42.49722498
9 l_dfrtp_1_0:8 l_dfrtp_1_0:9 32.96795893
10 l_dfrtp_1_0:9 l_dfrtp_1_0:10 32.96795893
11 l_dfrtp_1_0:10 l_dfrtp_1_0:11 42.22302581
12 l_dfrtp_1_0:11 l_dfrtp_1_0:12 42.22302581
13 l_dfrtp_1_0:12 l_dfrtp_1_0:13 42.22302581
14 l_dfrtp_1_0:13 l_dfrtp_1_0:14 42.22302581
15 l_dfrtp_1_0:14 l_dfrtp_1_0:15 42.22302581
16 l_dfrtp_1_0:15 l_dfrtp_1_0:16 42.22302581
17 l_dfrtp_1_0:16 l_dfrtp_1_0:17 42.22302581
18 l_dfrtp_1_0:17 l_dfrtp_1_0:18 42.22302581
19 l_dfrtp_1_0:18 l_dfrtp_1_0:19 42.22302581
20 l_dfrtp_1_0:19 l_dfrtp_1_0:20 9.249146
21 l_dfrtp_1_0:20 l_dfrtp_1_0_u1:D 35.18063906
22 l_dfrtp_1_0:10 l_dfrtp_1_0:21 9.249146
23 l_dfrtp_1_0:21 l_dfrtp_1_0_u2:D 61.182623
24 l_dfrtp_1_0:8 l_dfrtp_1_0:22 9.249146
25 l_dfrtp_1_0:22 l_dfrtp_1_0_u3:D 44.62643502
*END

*D_NET l_dfrtp_1_1 137.1802064

*CONN
*I l_dfrtp_1_1_u0:Q O *D sky130_fd_sc_hd__dfrtp_1
*I l_dfrtp_1_1_u1:SCD I *D sky130_fd_sc_hd__sdfxtp_4

*CAP
1 l_dfrtp_1_1_u0:Q 0.1032372213
2 l_dfrtp_1_1_u1:SCD 0.02978348112
3 l_dfrtp_1_1:1 0.1032372213
4 l_dfrtp_1_1:2 3.259861071
5 l_dfrtp_1_1:3 6.519722143
6 l_dfrtp_1_1:4 6.519722143
7 l_dfrtp_1_1:5 6.519722143
8 l_dfrtp_1_1:6 6.519722143
9 l_dfrtp_1_1:7 6.519722143
10 l_dfrtp_1_1:8 6.519722143
11 l_dfrtp_1_1:9 6.519722143
12 l_dfrtp_1_1:10 6.519722143
13 l_dfrtp_1_1:11 6.519722143
14 l_dfrtp_1_1:12 6.519722143
15 l_dfrtp_1_1:13 6.519722143
16 l_dfrtp_1_1:14 6.519722143
17 l_dfrtp_1_1:15 6.519722143
18 l_dfrtp_1_1:16 6.519722143
19 l_dfrtp_1_1:17 6.519722143
20 l_dfrtp_1_1:18 6.519722143
21 l_dfrtp_1_1:19 6.519722143
22 l_dfrtp_1_1:20 6.519722143
23 l_dfrtp_1_1:21 6.519722143
24 l_dfrtp_1_1:22 6.519722143
25 l_dfrtp_1_1:23 3.259861071
26 l_dfrtp_1_1:24 0.02978348112

*RES
1 l_dfrtp_1_1_u0:Q l_dfrtp_1_1:1 98.8432689
2 l_dfrtp_1_1:1 l_dfrtp_1_1:2 13.749146
3 l_dfrtp_1_1:2 l_dfrtp_1_1:3 42.73164286
4 l_dfrtp_1_1:3 l_dfrtp_1_1:4 42.73164286
5 l_dfrtp_1_1:4 l_dfrtp_1_1:5 42.73164286
6 l_dfrtp_1_1:5 l_dfrtp_1_1:6 42.73164286
7 l_dfrtp_1_1:6 l_dfrtp_1_1:7 42.73164286
8 l_dfrtp_1_1:7 l_dfrtp_1_1:8 42.73164286
9 l_dfrtp_1_1:8 l_dfrtp_1_1:9 42.73164286
10 l_dfrtp_1_1:9 l_dfrtp_1_1:10 42.73164286
11 l_dfrtp_1_1:10 l_dfrtp_1_1:11 42.73164286
12 l_dfrtp_1_1:11 l_dfrtp_1_1:12 42.73164286
13 l_dfrtp_1_1:12 l_dfrtp_1_1:13 42.73164286
14 l_dfrtp_1_1:13 l_dfrtp_1_1:14 42.73164286
15 l_dfrtp_1_1:14 l_dfrtp_1_1:15 42.73164286
16 l_dfrtp_1_1:15 l_dfrtp_1_1:16 42.73164286
17 l_dfrtp_1_1:16 l_dfrtp_1_1:17 42.73164286
18 l_dfrtp_1_1:17 l_dfrtp_1_1:18 42.73164286
19 l_dfrtp_1_1:18 l_dfrtp_1_1:19 42.73164286
20 l_dfrtp_1_1:19 l_dfrtp_1_1:20 42.73164286
21 l_dfrtp_1_1:20 l_dfrtp_1_1:21 42.73164286
22 l_dfrtp_1_1:21 l_dfrtp_1_1:22 42.73164286
23 l_dfrtp_1_1:22 l_dfrtp_1_1:23 42.73164286
24 l_dfrtp_1_1:23 l_dfrtp_1_1:24 13.749146
25 l_dfrtp_1_1:24 l_dfrtp_1_1_u1:SCD 28.5158453
*END

*D_NET l_sdfxtp_4_0 435.2828575

*CONN
*I l_sdfxtp_4_0_u0:Q O *D sky130_fd_sc_hd__sdfxtp_4
*I l_sdfxtp_4_0_u1:CLK I *D sky130_fd_sc_hd__dlclkp_4
*I l_sdfxtp_4_0_u2:DE I *D sky130_fd_sc_hd__edfxtp_1
*I l_sdfxtp_4_0_u3:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I l_sdfxtp_4_0_u4:CLK I *D sky130_fd_sc_hd__dlclkp_4

*CAP
1 l_sdfxtp_4_0_u0:Q 0.08263297157
2 l_sdfxtp_4_0_u1:CLK 0.09405506558
3 l_sdfxtp_4_0_u2:DE 0.07899792966
4 l_sdfxtp_4_0_u3:SCD 0.05335587506
5 l_sdfxtp_4_0_u4:CLK 0.0536994065
6 l_sdfxtp_4_0:1 0.08263297157
7 l_sdfxtp_4_0:2 3.686354967
8 l_sdfxtp_4_0:3 7.372709934
9 l_sdfxtp_4_0:4 7.372709934
10 l_sdfxtp_4_0:5 7.372709934
11 l_sdfxtp_4_0:6 7.956073356
12 l_sdfxtp_4_0:7 8.539436779
13 l_sdfxtp_4_0:8 8.539436779
14 l_sdfxtp_4_0:9 8.539436779
15 l_sdfxtp_4_0:10 8.539436779
16 l_sdfxtp_4_0:11 8.539436779
17 l_sdfxtp_4_0:12 8.539436779
18 l_sdfxtp_4_0:13 8.539436779
19 l_sdfxtp_4_0:14 8.539436779
20 l_sdfxtp_4_0:15 8.539436779
21 l_sdfxtp_4_0:16 8.539436779
22 l_sdfxtp_4_0:17 8.539436779
23 l_sdfxtp_4_0:18 8.539436779
24 l_sdfxtp_4_0:19 8.539436779
25 l_sdfxtp_4_0:20 8.539436779
26 l_sdfxtp_4_0:21 8.539436779
27 l_sdfxtp_4_0:22 8.539436779
28 l_sdfxtp_4_0:23 8.539436779
29 l_sdfxtp_4_0:24 8.539436779
30 l_sdfxtp_4_0:25 8.539436779
31 l_sdfxtp_4_0:26 8.539436779
32 l_sdfxtp_4_0:27 8.539436779
33 l_sdfxtp_4_0:28 8.539436779
34 l_sdfxtp_4_0:29 8.539436779
35 l_sdfxtp_4_0:30 8.539436779
36 l_sdfxtp_4_0:31 8.539436779
37 l_sdfxtp_4_0:32 8.539436779
38 l_sdfxtp_4_0:33 8.539436779
39 l_sdfxtp_4_0:34 8.539436779
40 l_sdfxtp_4_0:35 8.539436779
41 l_sdfxtp_4_0:36 8.539436779
42 l_sdfxtp_4_0:37 8.539436779
43 l_sdfxtp_4_0:38 8.141027219
44 l_sdfxtp_4_0:39 7.74261766
45 l_sdfxtp_4_0:40 7.74261766
46 l_sdfxtp_4_0:41 7.74261766
47 l_sdfxtp_4_0:42 7.74261766
48 l_sdfxtp_4_0:43 7.74261766
49 l_sdfxtp_4_0:44 7.74261766
50 l_sdfxtp_4_0:45 7.751620566
51 l_sdfxtp_4_0:46 7.760623473
52 l_sdfxtp_4_0:47 7.760623473
53 l_sdfxtp_4_0:48 7.760623473
54 l_sdfxtp_4_0:49 7.760623473
55 l_sdfxtp_4_0:50 7.760623473
56 l_sdfxtp_4_0:51 7.760623473
57 l_sdfxtp_4_0:52 7.760623473
58 l_sdfxtp_4_0:53 7.760623473
59 l_sdfxtp_4_0:54 7.760623473
60 l_sdfxtp_4_0:55 3.880311736
61 l_sdfxtp_4_0:56 0.09405506558
62 l_sdfxtp_4_0:57 0.07899792966
63 l_sdfxtp_4_0:58 0.05335587506
64 l_sdfxtp_4_0:59 0.0536994065

*RES
1 l_sdfxtp_4_0_u0:Q l_sdfxtp_4_0:1 79.11597118
2 l_sdfxtp_4_0:1 l_sdfxtp_4_0:2 9.249146
3 l_sdfxtp_4_0:2 l_sdfxtp_4_0:3 38.19053053
4 l_sdfxtp_4_0:3 l_sdfxtp_4_0:4 38.19053053
5 l_sdfxtp_4_0:4 l_sdfxtp_4_0:5 38.19053053
6 l_sdfxtp_4_0:5 l_sdfxtp_4_0:6 38.19053053
7 l_sdfxtp_4_0:6 l_sdfxtp_4_0:7 44.23415866
8 l_sdfxtp_4_0:7 l_sdfxtp_4_0:8 44.23415866
9 l_sdfxtp_4_0:8 l_sdfxtp_4_0:9 44.23415866
10 l_sdfxtp_4_0:9 l_sdfxtp_4_0:10 44.23415866
11 l_sdfxtp_4_0:10 l_sdfxtp_4_0:11 44.23415866
12 l_sdfxtp_4_0:11 l_sdfxtp_4_0:12 44.23415866
13 l_sdfxtp_4_0:12 l_sdfxtp_4_0:13 44.23415866
14 l_sdfxtp_4_0:13 l_sdfxtp_4_0:14 44.23415866
15 l_sdfxtp_4_0:14 l_sdfxtp_4_0:15 44.23415866
16 l_sdfxtp_4_0:15 l_sdfxtp_4_0:16 44.23415866
17 l_sdfxtp_4_0:16 l_sdfxtp_4_0:17 44.23415866
18 l_sdfxtp_4_0:17 l_sdfxtp_4_0:18 44.23415866
19 l_sdfxtp_4_0:18 l_sdfxtp_4_0:19 44.23415866
20 l_sdfxtp_4_0:19 l_sdfxtp_4_0:20 44.23415866
21 l_sdfxtp_4_0:20 l_sdfxtp_4_0:21 44.23415866
22 l_sdfxtp_4_0:21 l_sdfxtp_4_0:22 44.23415866
23 l_sdfxtp_4_0:22 l_sdfxtp_4_0:23 44.23415866
24 l_sdfxtp_4_0:23 l_sdfxtp_4_0:24 44.23415866
25 l_sdfxtp_4_0:24 l_sdfxtp_4_0:25 44.23415866
26 l_sdfxtp_4_0:25 l_sdfxtp_4_0:26 44.23415866
27 l_sdfxtp_4_0:26 l_sdfxtp_4_0:27 44.23415866
28 l_sdfxtp_4_0:27 l_sdfxtp_4_0:28 44.23415866
29 l_sdfxtp_4_0:28 l_sdfxtp_4_0:29 44.23415866
30 l_sdfxtp_4_0:29 l_sdfxtp_4_0:30 44.23415866
31 l_sdfxtp_4_0:30 l_sdfxtp_4_0:31 44.23415866
32 l_sdfxtp_4_0:31 l_sdfxtp_4_0:32 44.23415866
33 l_sdfxtp_4_0:32 l_sdfxtp_4_0:33 44.23415866
34 l_sdfxtp_4_0:33 l_sdfxtp_4_0:34 44.23415866
35 l_sdfxtp_4_0:34 l_sdfxtp_4_0:35 44.23415866
36 l_sdfxtp_4_0:35 l_sdfxtp_4_0:36 44.23415866
37 l_sdfxtp_4_0:36 l_sdfxtp_4_0:37 44.23415866
38 l_sdfxtp_4_0:37 l_sdfxtp_4_0:38 44.23415866
39 l_sdfxtp_4_0:38 l_sdfxtp_4_0:39 40.10664718
40 l_sdfxtp_4_0:39 l_sdfxtp_4_0:40 40.10664718
41 l_sdfxtp_4_0:40 l_sdfxtp_4_0:41 40.10664718
42 l_sdfxtp_4_0:41 l_sdfxtp_4_0:42 40.10664718
43 l_sdfxtp_4_0:42 l_sdfxtp_4_0:43 40.10664718
44 l_sdfxtp_4_0:43 l_sdfxtp_4_0:44 40.10664718
45 l_sdfxtp_4_0:44 l_sdfxtp_4_0:45 40.10664718
46 l_sdfxtp_4_0:45 l_sdfxtp_4_0:46 40.19991703
47 l_sdfxtp_4_0:46 l_sdfxtp_4_0:47 40.19991703
48 l_sdfxtp_4_0:47 l_sdfxtp_4_0:48 40.19991703
49 l_sdfxtp_4_0:48 l_sdfxtp_4_0:49 40.19991703
50 l_sdfxtp_4_0:49 l_sdfxtp_4_0:50 40.19991703
51 l_sdfxtp_4_0:50 l_sdfxtp_4_0:51 40.19991703
52 l_sdfxtp_4_0:51 l_sdfxtp_4_0:52 40.19991703
53 l_sdfxtp_4_0:52 l_sdfxtp_4_0:53 40.19991703
54 l_sdfxtp_4_0:53 l_sdfxtp_4_0:54 40.19991703
55 l_sdfxtp_4_0:54 l_sdfxtp_4_0:55 40.19991703
56 l_sdfxtp_4_0:6 l_sdfxtp_4_0:56 9.249146
57 l_sdfxtp_4_0:56 l_sdfxtp_4_0_u1:CLK 90.05192136
58 l_sdfxtp_4_0:55 l_sdfxtp_4_0:57 9.249146
59 l_sdfxtp_4_0:57 l_sdfxtp_4_0_u2:DE 75.63564286
60 l_sdfxtp_4_0:38 l_sdfxtp_4_0:58 9.249146
61 l_sdfxtp_4_0:58 l_sdfxtp_4_0_u3:SCD 51.08495789
62 l_sdfxtp_4_0:45 l_sdfxtp_4_0:59 9.249146
63 l_sdfxtp_4_0:59 l_sdfxtp_4_0_u4:CLK 51.41386805
*END

*D_NET l_sdfxtp_4_1 423.9701785

*CONN
*I l_sdfxtp_4_1_u0:Q O *D sky130_fd_sc_hd__sdfxtp_4
*I l_sdfxtp_4_1_u1:SCD I *D sky130_fd_sc_hd__sdfxtp_4

*CAP
1 l_sdfxtp_4_1_u0:Q 0.04766693135
2 l_sdfxtp_4_1_u1:SCD 0.09510734247
3 l_sdfxtp_4_1:1 0.04766693135
4 l_sdfxtp_4_1:2 3.362576429
5 l_sdfxtp_4_1:3 6.725152857
6 l_sdfxtp_4_1:4 6.725152857
7 l_sdfxtp_4_1:5 6.725152857
8 l_sdfxtp_4_1:6 6.725152857
9 l_sdfxtp_4_1:7 6.725152857
10 l_sdfxtp_4_1:8 6.725152857
11 l_sdfxtp_4_1:9 6.725152857
12 l_sdfxtp_4_1:10 6.725152857
13 l_sdfxtp_4_1:11 6.725152857
14 l_sdfxtp_4_1:12 6.725152857
15 l_sdfxtp_4_1:13 6.725152857
16 l_sdfxtp_4_1:14 6.725152857
17 l_sdfxtp_4_1:15 6.725152857
18 l_sdfxtp_4_1:16 6.725152857
19 l_sdfxtp_4_1:17 6.725152857
20 l_sdfxtp_4_1:18 6.725152857
21 l_sdfxtp_4_1:19 6.725152857
22 l_sdfxtp_4_1:20 6.725152857
23 l_sdfxtp_4_1:21 6.725152857
24 l_sdfxtp_4_1:22 6.725152857
25 l_sdfxtp_4_1:23 6.725152857
26 l_sdfxtp_4_1:24 6.725152857
27 l_sdfxtp_4_1:25 6.725152857
28 l_sdfxtp_4_1:26 6.725152857
29 l_sdfxtp_4_1:27 6.725152857
30 l_sdfxtp_4_1:28 6.725152857
31 l_sdfxtp_4_1:29 6.725152857
32 l_sdfxtp_4_1:30 6.725152857
33 l_sdfxtp_4_1:31 6.725152857
34 l_sdfxtp_4_1:32 6.725152857
35 l_sdfxtp_4_1:33 6.725152857
36 l_sdfxtp_4_1:34 6.725152857
37 l_sdfxtp_4_1:35 6.725152857
38 l_sdfxtp_4_1:36 6.725152857
39 l_sdfxtp_4_1:37 6.725152857
40 l_sdfxtp_4_1:38 6.725152857
41 l_sdfxtp_4_1:39 6.725152857
42 l_sdfxtp_4_1:40 6.725152857
43 l_sdfxtp_4_1:41 6.725152857
44 l_sdfxtp_4_1:42 6.725152857
45 l_sdfxtp_4_1:43 6.725152857
46 l_sdfxtp_4_1:44 6.725152857
47 l_sdfxtp_4_1:45 6.725152857
48 l_sdfxtp_4_1:46 6.725152857
49 l_sdfxtp_4_1:47 6.725152857
50 l_sdfxtp_4_1:48 6.725152857
51 l_sdfxtp_4_1:49 6.725152857
52 l_sdfxtp_4_1:50 6.725152857
53 l_sdfxtp_4_1:51 6.725152857
54 l_sdfxtp_4_1:52 6.725152857
55 l_sdfxtp_4_1:53 6.725152857
56 l_sdfxtp_4_1:54 6.725152857
57 l_sdfxtp_4_1:55 6.725152857
58 l_sdfxtp_4_1:56 6.725152857
59 l_sdfxtp_4_1:57 6.725152857
60 l_sdfxtp_4_1:58 6.725152857
61 l_sdfxtp_4_1:59 6.725152857
62 l_sdfxtp_4_1:60 6.725152857
63 l_sdfxtp_4_1:61 6.725152857
64 l_sdfxtp_4_1:62 6.725152857
65 l_sdfxtp_4_1:63 6.725152857
66 l_sdfxtp_4_1:64 6.725152857
67 l_sdfxtp_4_1:65 3.362576429
68 l_sdfxtp_4_1:66 0.09510734247

*RES
1 l_sdfxtp_4_1_u0:Q l_sdfxtp_4_1:1 45.63814535
2 l_sdfxtp_4_1:1 l_sdfxtp_4_1:2 13.749146
3 l_sdfxtp_4_1:2 l_sdfxtp_4_1:3 44.07807937
4 l_sdfxtp_4_1:3 l_sdfxtp_4_1:4 44.07807937
5 l_sdfxtp_4_1:4 l_sdfxtp_4_1:5 44.07807937
6 l_sdfxtp_4_1:5 l_sdfxtp_4_1:6 44.07807937
7 l_sdfxtp_4_1:6 l_sdfxtp_4_1:7 44.07807937
8 l_sdfxtp_4_1:7 l_sdfxtp_4_1:8 44.07807937
9 l_sdfxtp_4_1:8 l_sdfxtp_4_1:9 44.07807937
10 l_sdfxtp_4_1:9 l_sdfxtp_4_1:10 44.07807937
11 l_sdfxtp_4_1:10 l_sdfxtp_4_1:11 44.07807937
12 l_sdfxtp_4_1:11 l_sdfxtp_4_1:12 44.07807937
13 l_sdfxtp_4_1:12 l_sdfxtp_4_1:13 44.07807937
14 l_sdfxtp_4_1:13 l_sdfxtp_4_1:14 44.07807937
15 l_sdfxtp_4_1:14 l_sdfxtp_4_1:15 44.07807937
16 l_sdfxtp_4_1:15 l_sdfxtp_4_1:16 44.07807937
17 l_sdfxtp_4_1:16 l_sdfxtp_4_1:17 44.07807937
18 l_sdfxtp_4_1:17 l_sdfxtp_4_1:18 44.07807937
19 l_sdfxtp_4_1:18 l_sdfxtp_4_1:19 44.07807937
20 l_sdfxtp_4_1:19 l_sdfxtp_4_1:20 44.07807937
21 l_sdfxtp_4_1:20 l_sdfxtp_4_1:21 44.07807937
22 l_sdfxtp_4_1:21 l_sdfxtp_4_1:22 44.07807937
23 l_sdfxtp_4_1:22 l_sdfxtp_4_1:23 44.07807937
24 l_sdfxtp_4_1:23 l_sdfxtp_4_1:24 44.07807937
25 l_sdfxtp_4_1:24 l_sdfxtp_4_1:25 44.07807937
26 l_sdfxtp_4_1:25 l_sdfxtp_4_1:26 44.07807937
27 l_sdfxtp_4_1:26 l_sdfxtp_4_1:27 44.07807937
28 l_sdfxtp_4_1:27 l_sdfxtp_4_1:28 44.07807937
29 l_sdfxtp_4_1:28 l_sdfxtp_4_1:29 44.07807937
30 l_sdfxtp_4_1:29 l_sdfxtp_4_1:30 44.07807937
31 l_sdfxtp_4_1:30 l_sdfxtp_4_1:31 44.07807937
32 l_sdfxtp_4_1:31 l_sdfxtp_4_1:32 44.07807937
33 l_sdfxtp_4_1:32 l_sdfxtp_4_1:33 44.07807937
34 l_sdfxtp_4_1:33 l_sdfxtp_4_1:34 44.07807937
35 l_sdfxtp_4_1:34 l_sdfxtp_4_1:35 44.07807937
36 l_sdfxtp_4_1:35 l_sdfxtp_4_1:36 44.07807937
37 l_sdfxtp_4_1:36 l_sdfxtp_4_1:37 44.07807937
38 l_sdfxtp_4_1:37 l_sdfxtp_4_1:38 44.07807937
39 l_sdfxtp_4_1:38 l_sdfxtp_4_1:39 44.07807937
40 l_sdfxtp_4_1:39 l_sdfxtp_4_1:40 44.07807937
41 l_sdfxtp_4_1:40 l_sdfxtp_4_1:41 44.07807937
42 l_sdfxtp_4_1:41 l_sdfxtp_4_1:42 44.07807937
43 l_sdfxtp_4_1:42 l_sdfxtp_4_1:43 44.07807937
44 l_sdfxtp_4_1:43 l_sdfxtp_4_1:44 44.07807937
45 l_sdfxtp_4_1:44 l_sdfxtp_4_1:45 44.07807937
46 l_sdfxtp_4_1:45 l_sdfxtp_4_1:46 44.07807937
47 l_sdfxtp_4_1:46 l_sdfxtp_4_1:47 44.07807937
48 l_sdfxtp_4_1:47 l_sdfxtp_4_1:48 44.07807937
49 l_sdfxtp_4_1:48 l_sdfxtp_4_1:49 44.07807937
50 l_sdfxtp_4_1:49 l_sdfxtp_4_1:50 44.07807937
51 l_sdfxtp_4_1:50 l_sdfxtp_4_1:51 44.07807937
52 l_sdfxtp_4_1:51 l_sdfxtp_4_1:52 44.07807937
53 l_sdfxtp_4_1:52 l_sdfxtp_4_1:53 44.07807937
54 l_sdfxtp_4_1:53 l_sdfxtp_4_1:54 44.07807937
55 l_sdfxtp_4_1:54 l_sdfxtp_4_1:55 44.07807937
56 l_sdfxtp_4_1:55 l_sdfxtp_4_1:56 44.07807937
57 l_sdfxtp_4_1:56 l_sdfxtp_4_1:57 44.07807937
58 l_sdfxtp_4_1:57 l_sdfxtp_4_1:58 44.07807937
59 l_sdfxtp_4_1:58 l_sdfxtp_4_1:59 44.07807937
60 l_sdfxtp_4_1:59 l_sdfxtp_4_1:60 44.07807937
61 l_sdfxtp_4_1:60 l_sdfxtp_4_1:61 44.07807937
62 l_sdfxtp_4_1:61 l_sdfxtp_4_1:62 44.07807937
63 l_sdfxtp_4_1:62 l_sdfxtp_4_1:63 44.07807937
64 l_sdfxtp_4_1:63 l_sdfxtp_4_1:64 44.07807937
65 l_sdfxtp_4_1:64 l_sdfxtp_4_1:65 44.07807937
66 l_sdfxtp_4_1:65 l_sdfxtp_4_1:66 13.749146
67 l_sdfxtp_4_1:66 l_sdfxtp_4_1_u1:SCD 91.05941155
*END

*D_NET l_edfxtp_1_0 134.8959911

*CONN
*I l_edfxtp_1_0_u0:Q O *D sky130_fd_sc_hd__edfxtp_1
*I l_edfxtp_1_0_u1:CLK I *D sky130_fd_sc_hd__dlclkp_4
*I l_edfxtp_1_0_u2:CLK I *D sky130_fd_sc_hd__dfrtp_1

*CAP
1 l_edfxtp_1_0_u0:Q 0.05048847297
2 l_edfxtp_1_0_u1:CLK 0.05790923525
3 l_edfxtp_1_0_u2:CLK 0.02716033676
4 l_edfxtp_1_0:1 0.05048847297
5 l_edfxtp_1_0:2 3.191801326
6 l_edfxtp_1_0:3 6.383602653
7 l_edfxtp_1_0:4 6.383602653
8 l_edfxtp_1_0:5 7.315875149
9 l_edfxtp_1_0:6 8.248147646
10 l_edfxtp_1_0:7 8.248147646
11 l_edfxtp_1_0:8 8.248147646
12 l_edfxtp_1_0:9 8.248147646
13 l_edfxtp_1_0:10 8.248147646
14 l_edfxtp_1_0:11 8.248147646
15 l_edfxtp_1_0:12 8.248147646
16 l_edfxtp_1_0:13 8.248147646
17 l_edfxtp_1_0:14 8.248147646
18 l_edfxtp_1_0:15 8.248147646
19 l_edfxtp_1_0:16 8.248147646
20 l_edfxtp_1_0:17 8.248147646
21 l_edfxtp_1_0:18 8.248147646
22 l_edfxtp_1_0:19 4.124073823
23 l_edfxtp_1_0:20 0.05790923525
24 l_edfxtp_1_0:21 0.02716033676

*RES
1 l_edfxtp_1_0_u0:Q l_edfxtp_1_0:1 48.33959734
2 l_edfxtp_1_0:1 l_edfxtp_1_0:2 9.249146
3 l_edfxtp_1_0:2 l_edfxtp_1_0:3 33.06696916
4 l_edfxtp_1_0:3 l_edfxtp_1_0:4 33.06696916
5 l_edfxtp_1_0:4 l_edfxtp_1_0:5 33.06696916
6 l_edfxtp_1_0:5 l_edfxtp_1_0:6 42.72528518
7 l_edfxtp_1_0:6 l_edfxtp_1_0:7 42.72528518
8 l_edfxtp_1_0:7 l_edfxtp_1_0:8 42.72528518
9 l_edfxtp_1_0:8 l_edfxtp_1_0:9 42.72528518
10 l_edfxtp_1_0:9 l_edfxtp_1_0:10 42.72528518
11 l_edfxtp_1_0:10 l_edfxtp_1_0:11 42.72528518
12 l_edfxtp_1_0:11 l_edfxtp_1_0:12 42.72528518
13 l_edfxtp_1_0:12 l_edfxtp_1_0:13 42.72528518
14 l_edfxtp_1_0:13 l_edfxtp_1_0:14 42.72528518
15 l_edfxtp_1_0:14 l_edfxtp_1_0:15 42.72528518
16 l_edfxtp_1_0:15 l_edfxtp_1_0:16 42.72528518
17 l_edfxtp_1_0:16 l_edfxtp_1_0:17 42.72528518
18 l_edfxtp_1_0:17 l_edfxtp_1_0:18 42.72528518
19 l_edfxtp_1_0:18 l_edfxtp_1_0:19 42.72528518
20 l_edfxtp_1_0:5 l_edfxtp_1_0:20 9.249146
21 l_edfxtp_1_0:20 l_edfxtp_1_0_u1:CLK 55.4445193
22 l_edfxtp_1_0:19 l_edfxtp_1_0:21 9.249146
23 l_edfxtp_1_0:21 l_edfxtp_1_0_u2:CLK 26.00434644
*END

*D_NET l_edfxtp_1_1 131.2102088

*CONN
*I l_edfxtp_1_1_u0:Q O *D sky130_fd_sc_hd__edfxtp_1
*I l_edfxtp_1_1_u1:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I l_edfxtp_1_1_u2:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I l_edfxtp_1_1_u3:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I l_edfxtp_1_1_u4:D I *D sky130_fd_sc_hd__dfrtp_1
*I l_edfxtp_1_1_u5:DE I *D sky130_fd_sc_hd__edfxtp_1

*CAP
1 l_edfxtp_1_1_u0:Q 0.06712436123
2 l_edfxtp_1_1_u1:CLK 0.0788096688
3 l_edfxtp_1_1_u2:SCD 0.1096781098
4 l_edfxtp_1_1_u3:CLK 0.1114701334
5 l_edfxtp_1_1_u4:D 0.04285346295
6 l_edfxtp_1_1_u5:DE 0.07579465656
7 l_edfxtp_1_1:1 0.06712436123
8 l_edfxtp_1_1:2 3.041956292
9 l_edfxtp_1_1:3 6.083912584
10 l_edfxtp_1_1:4 6.083912584
11 l_edfxtp_1_1:5 6.083912584
12 l_edfxtp_1_1:6 6.083912584
13 l_edfxtp_1_1:7 6.083912584
14 l_edfxtp_1_1:8 5.14287042
15 l_edfxtp_1_1:9 4.201828257
16 l_edfxtp_1_1:10 4.705284314
17 l_edfxtp_1_1:11 5.208740372
18 l_edfxtp_1_1:12 5.208740372
19 l_edfxtp_1_1:13 5.830545991
20 l_edfxtp_1_1:14 6.452351609
21 l_edfxtp_1_1:15 6.452351609
22 l_edfxtp_1_1:16 6.452351609
23 l_edfxtp_1_1:17 6.36160355
24 l_edfxtp_1_1:18 6.27085549
25 l_edfxtp_1_1:19 6.27085549
26 l_edfxtp_1_1:20 6.27085549
27 l_edfxtp_1_1:21 6.27085549
28 l_edfxtp_1_1:22 6.27085549
29 l_edfxtp_1_1:23 6.27085549
30 l_edfxtp_1_1:24 3.135427745
31 l_edfxtp_1_1:25 0.0788096688
32 l_edfxtp_1_1:26 0.1096781098
33 l_edfxtp_1_1:27 0.1114701334
34 l_edfxtp_1_1:28 0.04285346295
35 l_edfxtp_1_1:29 0.07579465656

*RES
1 l_edfxtp_1_1_u0:Q l_edfxtp_1_1:1 64.26743378
2 l_edfxtp_1_1:1 l_edfxtp_1_1:2 13.749146
3 l_edfxtp_1_1:2 l_edfxtp_1_1:3 39.8752545
4 l_edfxtp_1_1:3 l_edfxtp_1_1:4 39.8752545
5 l_edfxtp_1_1:4 l_edfxtp_1_1:5 39.8752545
6 l_edfxtp_1_1:5 l_edfxtp_1_1:6 39.8752545
7 l_edfxtp_1_1:6 l_edfxtp_1_1:7 39.8752545
8 l_edfxtp_1_1:7 l_edfxtp_1_1:8 39.8752545
9 l_edfxtp_1_1:8 l_edfxtp_1_1:9 27.53967431
10 l_edfxtp_1_1:9 l_edfxtp_1_1:10 27.53967431
11 l_edfxtp_1_1:10 l_edfxtp_1_1:11 34.13919005
12 l_edfxtp_1_1:11 l_edfxtp_1_1:12 34.13919005
13 l_edfxtp_1_1:12 l_edfxtp_1_1:13 34.13919005
14 l_edfxtp_1_1:13 l_edfxtp_1_1:14 42.29008208
15 l_edfxtp_1_1:14 l_edfxtp_1_1:15 42.29008208
16 l_edfxtp_1_1:15 l_edfxtp_1_1:16 42.29008208
17 l_edfxtp_1_1:16 l_edfxtp_1_1:17 42.29008208
18 l_edfxtp_1_1:17 l_edfxtp_1_1:18 41.10051799
19 l_edfxtp_1_1:18 l_edfxtp_1_1:19 41.10051799
20 l_edfxtp_1_1:19 l_edfxtp_1_1:20 41.10051799
21 l_edfxtp_1_1:20 l_edfxtp_1_1:21 41.10051799
22 l_edfxtp_1_1:21 l_edfxtp_1_1:22 41.10051799
23 l_edfxtp_1_1:22 l_edfxtp_1_1:23 41.10051799
24 l_edfxtp_1_1:23 l_edfxtp_1_1:24 41.10051799
25 l_edfxtp_1_1:17 l_edfxtp_1_1:25 13.749146
26 l_edfxtp_1_1:25 l_edfxtp_1_1_u1:CLK 75.4553947
27 l_edfxtp_1_1:8 l_edfxtp_1_1:26 13.749146
28 l_edfxtp_1_1:26 l_edfxtp_1_1_u2:SCD 105.0100222
29 l_edfxtp_1_1:24 l_edfxtp_1_1:27 13.749146
30 l_edfxtp_1_1:27 l_edfxtp_1_1_u3:CLK 106.7257741
31 l_edfxtp_1_1:10 l_edfxtp_1_1:28 13.749146
32 l_edfxtp_1_1:28 l_edfxtp_1_1_u4:D 41.02954639
33 l_edfxtp_1_1:13 l_edfxtp_1_1:29 13.749146
34 l_edfxtp_1_1:29 l_edfxtp_1_1_u5:DE 72.56870653
*END

*D_NET l_dlxtn_2_0 259.0486805

*CONN
*I l_dlxtn_2_0_u0:Q O *D sky130_fd_sc_hd__dlxtn_2
*I l_dlxtn_2_0_u1:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I l_dlxtn_2_0_u2:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I l_dlxtn_2_0_u3:D I *D sky130_fd_sc_hd__dlxtn_2
*I l_dlxtn_2_0_u4:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I l_dlxtn_2_0_u5:D I *D sky130_fd_sc_hd__dfxbp_2
*I l_dlxtn_2_0_u6:D I *D sky130_fd_sc_hd__dfxbp_2

*CAP
1 l_dlxtn_2_0_u0:Q 0.05057677869
2 l_dlxtn_2_0_u1:SCD 0.08897440702
3 l_dlxtn_2_0_u2:CLK 0.07353307187
4 l_dlxtn_2_0_u3:D 0.04510738171
5 l_dlxtn_2_0_u4:SCD 0.08650234237
6 l_dlxtn_2_0_u5:D 0.0462645201
7 l_dlxtn_2_0_u6:D 0.1106942383
8 l_dlxtn_2_0:1 0.05057677869
9 l_dlxtn_2_0:2 3.569513787
10 l_dlxtn_2_0:3 7.139027574
11 l_dlxtn_2_0:4 7.139027574
12 l_dlxtn_2_0:5 7.139027574
13 l_dlxtn_2_0:6 7.814907073
14 l_dlxtn_2_0:7 8.490786572
15 l_dlxtn_2_0:8 8.490786572
16 l_dlxtn_2_0:9 8.490786572
17 l_dlxtn_2_0:10 8.490786572
18 l_dlxtn_2_0:11 8.490786572
19 l_dlxtn_2_0:12 8.21685206
20 l_dlxtn_2_0:13 7.942917548
21 l_dlxtn_2_0:14 7.942917548
22 l_dlxtn_2_0:15 7.942917548
23 l_dlxtn_2_0:16 7.942917548
24 l_dlxtn_2_0:17 7.942917548
25 l_dlxtn_2_0:18 7.942917548
26 l_dlxtn_2_0:19 6.152245394
27 l_dlxtn_2_0:20 4.361573239
28 l_dlxtn_2_0:21 6.07109451
29 l_dlxtn_2_0:22 7.780615782
30 l_dlxtn_2_0:23 7.780615782
31 l_dlxtn_2_0:24 7.780615782
32 l_dlxtn_2_0:25 7.780615782
33 l_dlxtn_2_0:26 7.780615782
34 l_dlxtn_2_0:27 7.780615782
35 l_dlxtn_2_0:28 7.780615782
36 l_dlxtn_2_0:29 7.602882869
37 l_dlxtn_2_0:30 7.425149957
38 l_dlxtn_2_0:31 7.425149957
39 l_dlxtn_2_0:32 7.425149957
40 l_dlxtn_2_0:33 7.425149957
41 l_dlxtn_2_0:34 7.425149957
42 l_dlxtn_2_0:35 7.425149957
43 l_dlxtn_2_0:36 3.712574978
44 l_dlxtn_2_0:37 0.08897440702
45 l_dlxtn_2_0:38 0.07353307187
46 l_dlxtn_2_0:39 0.04510738171
47 l_dlxtn_2_0:40 0.08650234237
48 l_dlxtn_2_0:41 0.0462645201
49 l_dlxtn_2_0:42 0.1106942383

*RES
1 l_dlxtn_2_0_u0:Q l_dlxtn_2_0:1 48.42414462
2 l_dlxtn_2_0:1 l_dlxtn_2_0:2 9.249146
3 l_dlxtn_2_0:2 l_dlxtn_2_0:3 36.98005929
4 l_dlxtn_2_0:3 l_dlxtn_2_0:4 36.98005929
5 l_dlxtn_2_0:4 l_dlxtn_2_0:5 36.98005929
6 l_dlxtn_2_0:5 l_dlxtn_2_0:6 36.98005929
7 l_dlxtn_2_0:6 l_dlxtn_2_0:7 43.9821513
8 l_dlxtn_2_0:7 l_dlxtn_2_0:8 43.9821513
9 l_dlxtn_2_0:8 l_dlxtn_2_0:9 43.9821513
10 l_dlxtn_2_0:9 l_dlxtn_2_0:10 43.9821513
11 l_dlxtn_2_0:10 l_dlxtn_2_0:11 43.9821513
12 l_dlxtn_2_0:11 l_dlxtn_2_0:12 43.9821513
13 l_dlxtn_2_0:12 l_dlxtn_2_0:13 41.1441977
14 l_dlxtn_2_0:13 l_dlxtn_2_0:14 41.1441977
15 l_dlxtn_2_0:14 l_dlxtn_2_0:15 41.1441977
16 l_dlxtn_2_0:15 l_dlxtn_2_0:16 41.1441977
17 l_dlxtn_2_0:16 l_dlxtn_2_0:17 41.1441977
18 l_dlxtn_2_0:17 l_dlxtn_2_0:18 41.1441977
19 l_dlxtn_2_0:18 l_dlxtn_2_0:19 41.1441977
20 l_dlxtn_2_0:19 l_dlxtn_2_0:20 22.59288612
21 l_dlxtn_2_0:20 l_dlxtn_2_0:21 22.59288612
22 l_dlxtn_2_0:21 l_dlxtn_2_0:22 40.30347691
23 l_dlxtn_2_0:22 l_dlxtn_2_0:23 40.30347691
24 l_dlxtn_2_0:23 l_dlxtn_2_0:24 40.30347691
25 l_dlxtn_2_0:24 l_dlxtn_2_0:25 40.30347691
26 l_dlxtn_2_0:25 l_dlxtn_2_0:26 40.30347691
27 l_dlxtn_2_0:26 l_dlxtn_2_0:27 40.30347691
28 l_dlxtn_2_0:27 l_dlxtn_2_0:28 40.30347691
29 l_dlxtn_2_0:28 l_dlxtn_2_0:29 40.30347691
30 l_dlxtn_2_0:29 l_dlxtn_2_0:30 38.46216909
31 l_dlxtn_2_0:30 l_dlxtn_2_0:31 38.46216909
32 l_dlxtn_2_0:31 l_dlxtn_2_0:32 38.46216909
33 l_dlxtn_2_0:32 l_dlxtn_2_0:33 38.46216909
34 l_dlxtn_2_0:33 l_dlxtn_2_0:34 38.46216909
35 l_dlxtn_2_0:34 l_dlxtn_2_0:35 38.46216909
36 l_dlxtn_2_0:35 l_dlxtn_2_0:36 38.46216909
37 l_dlxtn_2_0:6 l_dlxtn_2_0:37 9.249146
38 l_dlxtn_2_0:37 l_dlxtn_2_0_u1:SCD 85.1875043
39 l_dlxtn_2_0:36 l_dlxtn_2_0:38 9.249146
40 l_dlxtn_2_0:38 l_dlxtn_2_0_u2:CLK 70.40337875
41 l_dlxtn_2_0:19 l_dlxtn_2_0:39 9.249146
42 l_dlxtn_2_0:39 l_dlxtn_2_0_u3:D 43.18753451
43 l_dlxtn_2_0:29 l_dlxtn_2_0:40 9.249146
44 l_dlxtn_2_0:40 l_dlxtn_2_0_u4:SCD 82.82065495
45 l_dlxtn_2_0:21 l_dlxtn_2_0:41 9.249146
46 l_dlxtn_2_0:41 l_dlxtn_2_0_u5:D 44.29542311
47 l_dlxtn_2_0:12 l_dlxtn_2_0:42 9.249146
48 l_dlxtn_2_0:42 l_dlxtn_2_0_u6:D 105.9829024
*END

*D_NET l_dlxtn_2_1 259.6196302

*CONN
*I l_dlxtn_2_1_u0:Q O *D sky130_fd_sc_hd__dlxtn_2
*I l_dlxtn_2_1_u1:CLK I *D sky130_fd_sc_hd__dfrtp_1

*CAP
1 l_dlxtn_2_1_u0:Q 0.07823333431
2 l_dlxtn_2_1_u1:CLK 0.03776577234
3 l_dlxtn_2_1:1 0.07823333431
4 l_dlxtn_2_1:2 3.325482462
5 l_dlxtn_2_1:3 6.650964923
6 l_dlxtn_2_1:4 6.650964923
7 l_dlxtn_2_1:5 6.650964923
8 l_dlxtn_2_1:6 6.650964923
9 l_dlxtn_2_1:7 6.650964923
10 l_dlxtn_2_1:8 6.650964923
11 l_dlxtn_2_1:9 6.650964923
12 l_dlxtn_2_1:10 6.650964923
13 l_dlxtn_2_1:11 6.650964923
14 l_dlxtn_2_1:12 6.650964923
15 l_dlxtn_2_1:13 6.650964923
16 l_dlxtn_2_1:14 6.650964923
17 l_dlxtn_2_1:15 6.650964923
18 l_dlxtn_2_1:16 6.650964923
19 l_dlxtn_2_1:17 6.650964923
20 l_dlxtn_2_1:18 6.650964923
21 l_dlxtn_2_1:19 6.650964923
22 l_dlxtn_2_1:20 6.650964923
23 l_dlxtn_2_1:21 6.650964923
24 l_dlxtn_2_1:22 6.650964923
25 l_dlxtn_2_1:23 6.650964923
26 l_dlxtn_2_1:24 6.650964923
27 l_dlxtn_2_1:25 6.650964923
28 l_dlxtn_2_1:26 6.650964923
29 l_dlxtn_2_1:27 6.650964923
30 l_dlxtn_2_1:28 6.650964923
31 l_dlxtn_2_1:29 6.650964923
32 l_dlxtn_2_1:30 6.650964923
33 l_dlxtn_2_1:31 6.650964923
34 l_dlxtn_2_1:32 6.650964923
35 l_dlxtn_2_1:33 6.650964923
36 l_dlxtn_2_1:34 6.650964923
37 l_dlxtn_2_1:35 6.650964923
38 l_dlxtn_2_1:36 6.650964923
39 l_dlxtn_2_1:37 6.650964923
40 l_dlxtn_2_1:38 6.650964923
41 l_dlxtn_2_1:39 6.650964923
42 l_dlxtn_2_1:40 6.650964923
43 l_dlxtn_2_1:41 3.325482462
44 l_dlxtn_2_1:42 0.03776577234

*RES
1 l_dlxtn_2_1_u0:Q l_dlxtn_2_1:1 74.90359
2 l_dlxtn_2_1:1 l_dlxtn_2_1:2 13.749146
3 l_dlxtn_2_1:2 l_dlxtn_2_1:3 43.5918359
4 l_dlxtn_2_1:3 l_dlxtn_2_1:4 43.5918359
5 l_dlxtn_2_1:4 l_dlxtn_2_1:5 43.5918359
6 l_dlxtn_2_1:5 l_dlxtn_2_1:6 43.5918359
7 l_dlxtn_2_1:6 l_dlxtn_2_1:7 43.5918359
8 l_dlxtn_2_1:7 l_dlxtn_2_1:8 43.5918359
9 l_dlxtn_2_1:8 l_dlxtn_2_1:9 43.5918359
10 l_dlxtn_2_1:9 l_dlxtn_2_1:10 43.5918359
11 l_dlxtn_2_1:10 l_dlxtn_2_1:11 43.5918359
12 l_dlxtn_2_1:11 l_dlxtn_2_1:12 43.5918359
13 l_dlxtn_2_1:12 l_dlxtn_2_1:13 43.5918359
14 l_dlxtn_2_1:13 l_dlxtn_2_1:14 43.5918359
15 l_dlxtn_2_1:14 l_dlxtn_2_1:15 43.5918359
16 l_dlxtn_2_1:15 l_dlxtn_2_1:16 43.5918359
17 l_dlxtn_2_1:16 l_dlxtn_2_1:17 43.5918359
18 l_dlxtn_2_1:17 l_dlxtn_2_1:18 43.5918359
19 l_dlxtn_2_1:18 l_dlxtn_2_1:19 43.5918359
20 l_dlxtn_2_1:19 l_dlxtn_2_1:20 43.5918359
21 l_dlxtn_2_1:20 l_dlxtn_2_1:21 43.5918359
22 l_dlxtn_2_1:21 l_dlxtn_2_1:22 43.5918359
23 l_dlxtn_2_1:22 l_dlxtn_2_1:23 43.5918359
24 l_dlxtn_2_1:23 l_dlxtn_2_1:24 43.5918359
25 l_dlxtn_2_1:24 l_dlxtn_2_1:25 43.5918359
26 l_dlxtn_2_1:25 l_dlxtn_2_1:26 43.5918359
27 l_dlxtn_2_1:26 l_dlxtn_2_1:27 43.5918359
28 l_dlxtn_2_1:27 l_dlxtn_2_1:28 43.5918359
29 l_dlxtn_2_1:28 l_dlxtn_2_1:29 43.5918359
30 l_dlxtn_2_1:29 l_dlxtn_2_1:30 43.5918359
31 l_dlxtn_2_1:30 l_dlxtn_2_1:31 43.5918359
32 l_dlxtn_2_1:31 l_dlxtn_2_1:32 43.5918359
33 l_dlxtn_2_1:32 l_dlxtn_2_1:33 43.5918359
34 l_dlxtn_2_1:33 l_dlxtn_2_1:34 43.5918359
35 l_dlxtn_2_1:34 l_dlxtn_2_1:35 43.5918359
36 l_dlxtn_2_1:35 l_dlxtn_2_1:36 43.5918359
37 l_dlxtn_2_1:36 l_dlxtn_2_1:37 43.5918359
38 l_dlxtn_2_1:37 l_dlxtn_2_1:38 43.5918359
39 l_dlxtn_2_1:38 l_dlxtn_2_1:39 43.5918359
40 l_dlxtn_2_1:39 l_dlxtn_2_1:40 43.5918359
41 l_dlxtn_2_1:40 l_dlxtn_2_1:41 43.5918359
42 l_dlxtn_2_1:41 l_dlxtn_2_1:42 13.749146
43 l_dlxtn_2_1:42 l_dlxtn_2_1_u1:CLK 36.15839657
*END

*D_NET l_dlclkp_4_0 440.3057906

*CONN
*I l_dlclkp_4_0_u0:GCLK O *D sky130_fd_sc_hd__dlclkp_4
*I l_dlclkp_4_0_u1:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I l_dlclkp_4_0_u2:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I l_dlclkp_4_0_u3:D I *D sky130_fd_sc_hd__dlxtn_2

*CAP
1 l_dlclkp_4_0_u0:GCLK 0.08897535386
2 l_dlclkp_4_0_u1:SCD 0.1078168479
3 l_dlclkp_4_0_u2:SCD 0.03962563754
4 l_dlclkp_4_0_u3:D 0.05216497838
5 l_dlclkp_4_0:1 0.08897535386
6 l_dlclkp_4_0:2 3.504940597
7 l_dlclkp_4_0:3 7.009881194
8 l_dlclkp_4_0:4 7.009881194
9 l_dlclkp_4_0:5 7.009881194
10 l_dlclkp_4_0:6 7.490853822
11 l_dlclkp_4_0:7 7.971826451
12 l_dlclkp_4_0:8 7.971826451
13 l_dlclkp_4_0:9 7.971826451
14 l_dlclkp_4_0:10 7.971826451
15 l_dlclkp_4_0:11 7.971826451
16 l_dlclkp_4_0:12 7.971826451
17 l_dlclkp_4_0:13 7.971826451
18 l_dlclkp_4_0:14 7.971826451
19 l_dlclkp_4_0:15 7.971826451
20 l_dlclkp_4_0:16 7.971826451
21 l_dlclkp_4_0:17 7.971826451
22 l_dlclkp_4_0:18 7.971826451
23 l_dlclkp_4_0:19 8.264459842
24 l_dlclkp_4_0:20 8.557093232
25 l_dlclkp_4_0:21 8.557093232
26 l_dlclkp_4_0:22 8.557093232
27 l_dlclkp_4_0:23 8.557093232
28 l_dlclkp_4_0:24 8.557093232
29 l_dlclkp_4_0:25 8.557093232
30 l_dlclkp_4_0:26 8.557093232
31 l_dlclkp_4_0:27 8.557093232
32 l_dlclkp_4_0:28 8.557093232
33 l_dlclkp_4_0:29 8.557093232
34 l_dlclkp_4_0:30 8.557093232
35 l_dlclkp_4_0:31 8.557093232
36 l_dlclkp_4_0:32 8.557093232
37 l_dlclkp_4_0:33 8.557093232
38 l_dlclkp_4_0:34 8.557093232
39 l_dlclkp_4_0:35 8.557093232
40 l_dlclkp_4_0:36 8.557093232
41 l_dlclkp_4_0:37 8.557093232
42 l_dlclkp_4_0:38 8.557093232
43 l_dlclkp_4_0:39 8.557093232
44 l_dlclkp_4_0:40 8.557093232
45 l_dlclkp_4_0:41 8.557093232
46 l_dlclkp_4_0:42 8.557093232
47 l_dlclkp_4_0:43 8.557093232
48 l_dlclkp_4_0:44 8.557093232
49 l_dlclkp_4_0:45 8.557093232
50 l_dlclkp_4_0:46 8.557093232
51 l_dlclkp_4_0:47 8.557093232
52 l_dlclkp_4_0:48 8.557093232
53 l_dlclkp_4_0:49 8.557093232
54 l_dlclkp_4_0:50 8.557093232
55 l_dlclkp_4_0:51 8.557093232
56 l_dlclkp_4_0:52 8.557093232
57 l_dlclkp_4_0:53 8.557093232
58 l_dlclkp_4_0:54 8.557093232
59 l_dlclkp_4_0:55 4.278546616
60 l_dlclkp_4_0:56 0.1078168479
61 l_dlclkp_4_0:57 0.03962563754
62 l_dlclkp_4_0:58 0.05216497838

*RES
1 l_dlclkp_4_0_u0:GCLK l_dlclkp_4_0:1 85.18841084
2 l_dlclkp_4_0:1 l_dlclkp_4_0:2 9.249146
3 l_dlclkp_4_0:2 l_dlclkp_4_0:3 36.31108292
4 l_dlclkp_4_0:3 l_dlclkp_4_0:4 36.31108292
5 l_dlclkp_4_0:4 l_dlclkp_4_0:5 36.31108292
6 l_dlclkp_4_0:5 l_dlclkp_4_0:6 36.31108292
7 l_dlclkp_4_0:6 l_dlclkp_4_0:7 41.2939454
8 l_dlclkp_4_0:7 l_dlclkp_4_0:8 41.2939454
9 l_dlclkp_4_0:8 l_dlclkp_4_0:9 41.2939454
10 l_dlclkp_4_0:9 l_dlclkp_4_0:10 41.2939454
11 l_dlclkp_4_0:10 l_dlclkp_4_0:11 41.2939454
12 l_dlclkp_4_0:11 l_dlclkp_4_0:12 41.2939454
13 l_dlclkp_4_0:12 l_dlclkp_4_0:13 41.2939454
14 l_dlclkp_4_0:13 l_dlclkp_4_0:14 41.2939454
15 l_dlclkp_4_0:14 l_dlclkp_4_0:15 41.2939454
16 l_dlclkp_4_0:15 l_dlclkp_4_0:16 41.2939454
17 l_dlclkp_4_0:16 l_dlclkp_4_0:17 41.2939454
18 l_dlclkp_4_0:17 l_dlclkp_4_0:18 41.2939454
19 l_dlclkp_4_0:18 l_dlclkp_4_0:19 41.2939454
20 l_dlclkp_4_0:19 l_dlclkp_4_0:20 44.32561884
21 l_dlclkp_4_0:20 l_dlclkp_4_0:21 44.32561884
22 l_dlclkp_4_0:21 l_dlclkp_4_0:22 44.32561884
23 l_dlclkp_4_0:22 l_dlclkp_4_0:23 44.32561884
24 l_dlclkp_4_0:23 l_dlclkp_4_0:24 44.32561884
25 l_dlclkp_4_0:24 l_dlclkp_4_0:25 44.32561884
26 l_dlclkp_4_0:25 l_dlclkp_4_0:26 44.32561884
27 l_dlclkp_4_0:26 l_dlclkp_4_0:27 44.32561884
28 l_dlclkp_4_0:27 l_dlclkp_4_0:28 44.32561884
29 l_dlclkp_4_0:28 l_dlclkp_4_0:29 44.32561884
30 l_dlclkp_4_0:29 l_dlclkp_4_0:30 44.32561884
31 l_dlclkp_4_0:30 l_dlclkp_4_0:31 44.32561884
32 l_dlclkp_4_0:31 l_dlclkp_4_0:32 44.32561884
33 l_dlclkp_4_0:32 l_dlclkp_4_0:33 44.32561884
34 l_dlclkp_4_0:33 l_dlclkp_4_0:34 44.32561884
35 l_dlclkp_4_0:34 l_dlclkp_4_0:35 44.32561884
36 l_dlclkp_4_0:35 l_dlclkp_4_0:36 44.32561884
37 l_dlclkp_4_0:36 l_dlclkp_4_0:37 44.32561884
38 l_dlclkp_4_0:37 l_dlclkp_4_0:38 44.32561884
39 l_dlclkp_4_0:38 l_dlclkp_4_0:39 44.32561884
40 l_dlclkp_4_0:39 l_dlclkp_4_0:40 44.32561884
41 l_dlclkp_4_0:40 l_dlclkp_4_0:41 44.32561884
42 l_dlclkp_4_0:41 l_dlclkp_4_0:42 44.32561884
43 l_dlclkp_4_0:42 l_dlclkp_4_0:43 44.32561884
44 l_dlclkp_4_0:43 l_dlclkp_4_0:44 44.32561884
45 l_dlclkp_4_0:44 l_dlclkp_4_0:45 44.32561884
46 l_dlclkp_4_0:45 l_dlclkp_4_0:46 44.32561884
47 l_dlclkp_4_0:46 l_dlclkp_4_0:47 44.32561884
48 l_dlclkp_4_0:47 l_dlclkp_4_0:48 44.32561884
49 l_dlclkp_4_0:48 l_dlclkp_4_0:49 44.32561884
50 l_dlclkp_4_0:49 l_dlclkp_4_0:50 44.32561884
51 l_dlclkp_4_0:50 l_dlclkp_4_0:51 44.32561884
52 l_dlclkp_4_0:51 l_dlclkp_4_0:52 44.32561884
53 l_dlclkp_4_0:52 l_dlclkp_4_0:53 44.32561884
54 l_dlclkp_4_0:53 l_dlclkp_4_0:54 44.32561884
55 l_dlclkp_4_0:54 l_dlclkp_4_0:55 44.32561884
56 l_dlclkp_4_0:6 l_dlclkp_4_0:56 9.249146
57 l_dlclkp_4_0:56 l_dlclkp_4_0_u1:SCD 103.2279787
58 l_dlclkp_4_0:19 l_dlclkp_4_0:57 9.249146
59 l_dlclkp_4_0:57 l_dlclkp_4_0_u2:SCD 37.93910273
60 l_dlclkp_4_0:55 l_dlclkp_4_0:58 9.249146
61 l_dlclkp_4_0:58 l_dlclkp_4_0_u3:D 49.94474782
*END

*D_NET l_dlclkp_4_1 415.1791832

*CONN
*I l_dlclkp_4_1_u0:GCLK O *D sky130_fd_sc_hd__dlclkp_4
*I l_dlclkp_4_1_u1:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I l_dlclkp_4_1_u2:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I l_dlclkp_4_1_u3:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I l_dlclkp_4_1_u4:D I *D sky130_fd_sc_hd__dlxtn_2
*I l_dlclkp_4_1_u5:D I *D sky130_fd_sc_hd__dfxbp_2

*CAP
1 l_dlclkp_4_1_u0:GCLK 0.1002251462
2 l_dlclkp_4_1_u1:SCD 0.1071053968
3 l_dlclkp_4_1_u2:SCD 0.09420844696
4 l_dlclkp_4_1_u3:CLK 0.03428113098
5 l_dlclkp_4_1_u4:D 0.06991807933
6 l_dlclkp_4_1_u5:D 0.04157690143
7 l_dlclkp_4_1:1 0.1002251462
8 l_dlclkp_4_1:2 3.254200627
9 l_dlclkp_4_1:3 6.508401254
10 l_dlclkp_4_1:4 6.508401254
11 l_dlclkp_4_1:5 6.508401254
12 l_dlclkp_4_1:6 6.508401254
13 l_dlclkp_4_1:7 6.508401254
14 l_dlclkp_4_1:8 6.508401254
15 l_dlclkp_4_1:9 6.508401254
16 l_dlclkp_4_1:10 6.508401254
17 l_dlclkp_4_1:11 6.508401254
18 l_dlclkp_4_1:12 6.508401254
19 l_dlclkp_4_1:13 6.508401254
20 l_dlclkp_4_1:14 6.508401254
21 l_dlclkp_4_1:15 6.508401254
22 l_dlclkp_4_1:16 6.508401254
23 l_dlclkp_4_1:17 6.508401254
24 l_dlclkp_4_1:18 6.508401254
25 l_dlclkp_4_1:19 6.508401254
26 l_dlclkp_4_1:20 6.508401254
27 l_dlclkp_4_1:21 6.508401254
28 l_dlclkp_4_1:22 6.508401254
29 l_dlclkp_4_1:23 6.611897068
30 l_dlclkp_4_1:24 6.715392883
31 l_dlclkp_4_1:25 6.715392883
32 l_dlclkp_4_1:26 6.715392883
33 l_dlclkp_4_1:27 6.715392883
34 l_dlclkp_4_1:28 6.715392883
35 l_dlclkp_4_1:29 6.715392883
36 l_dlclkp_4_1:30 6.715392883
37 l_dlclkp_4_1:31 6.715392883
38 l_dlclkp_4_1:32 6.715392883
39 l_dlclkp_4_1:33 6.715392883
40 l_dlclkp_4_1:34 6.715392883
41 l_dlclkp_4_1:35 6.715392883
42 l_dlclkp_4_1:36 6.715392883
43 l_dlclkp_4_1:37 6.715392883
44 l_dlclkp_4_1:38 6.701002119
45 l_dlclkp_4_1:39 6.686611356
46 l_dlclkp_4_1:40 6.686611356
47 l_dlclkp_4_1:41 6.686611356
48 l_dlclkp_4_1:42 6.686611356
49 l_dlclkp_4_1:43 6.686611356
50 l_dlclkp_4_1:44 6.686611356
51 l_dlclkp_4_1:45 5.917996502
52 l_dlclkp_4_1:46 5.149381648
53 l_dlclkp_4_1:47 5.90169612
54 l_dlclkp_4_1:48 6.654010591
55 l_dlclkp_4_1:49 6.654010591
56 l_dlclkp_4_1:50 6.654010591
57 l_dlclkp_4_1:51 6.654010591
58 l_dlclkp_4_1:52 6.654010591
59 l_dlclkp_4_1:53 6.654010591
60 l_dlclkp_4_1:54 6.654010591
61 l_dlclkp_4_1:55 6.654010591
62 l_dlclkp_4_1:56 6.654010591
63 l_dlclkp_4_1:57 6.654010591
64 l_dlclkp_4_1:58 6.654010591
65 l_dlclkp_4_1:59 6.654010591
66 l_dlclkp_4_1:60 6.654010591
67 l_dlclkp_4_1:61 6.654010591
68 l_dlclkp_4_1:62 6.654010591
69 l_dlclkp_4_1:63 6.654010591
70 l_dlclkp_4_1:64 6.654010591
71 l_dlclkp_4_1:65 3.327005295
72 l_dlclkp_4_1:66 0.1071053968
73 l_dlclkp_4_1:67 0.09420844696
74 l_dlclkp_4_1:68 0.03428113098
75 l_dlclkp_4_1:69 0.06991807933
76 l_dlclkp_4_1:70 0.04157690143

*RES
1 l_dlclkp_4_1_u0:GCLK l_dlclkp_4_1:1 95.9593928
2 l_dlclkp_4_1:1 l_dlclkp_4_1:2 13.749146
3 l_dlclkp_4_1:2 l_dlclkp_4_1:3 42.65744335
4 l_dlclkp_4_1:3 l_dlclkp_4_1:4 42.65744335
5 l_dlclkp_4_1:4 l_dlclkp_4_1:5 42.65744335
6 l_dlclkp_4_1:5 l_dlclkp_4_1:6 42.65744335
7 l_dlclkp_4_1:6 l_dlclkp_4_1:7 42.65744335
8 l_dlclkp_4_1:7 l_dlclkp_4_1:8 42.65744335
9 l_dlclkp_4_1:8 l_dlclkp_4_1:9 42.65744335
10 l_dlclkp_4_1:9 l_dlclkp_4_1:10 42.65744335
11 l_dlclkp_4_1:10 l_dlclkp_4_1:11 42.65744335
12 l_dlclkp_4_1:11 l_dlclkp_4_1:12 42.65744335
13 l_dlclkp_4_1:12 l_dlclkp_4_1:13 42.65744335
14 l_dlclkp_4_1:13 l_dlclkp_4_1:14 42.65744335
15 l_dlclkp_4_1:14 l_dlclkp_4_1:15 42.65744335
16 l_dlclkp_4_1:15 l_dlclkp_4_1:16 42.65744335
17 l_dlclkp_4_1:16 l_dlclkp_4_1:17 42.65744335
18 l_dlclkp_4_1:17 l_dlclkp_4_1:18 42.65744335
19 l_dlclkp_4_1:18 l_dlclkp_4_1:19 42.65744335
20 l_dlclkp_4_1:19 l_dlclkp_4_1:20 42.65744335
21 l_dlclkp_4_1:20 l_dlclkp_4_1:21 42.65744335
22 l_dlclkp_4_1:21 l_dlclkp_4_1:22 42.65744335
23 l_dlclkp_4_1:22 l_dlclkp_4_1:23 42.65744335
24 l_dlclkp_4_1:23 l_dlclkp_4_1:24 44.01411042
25 l_dlclkp_4_1:24 l_dlclkp_4_1:25 44.01411042
26 l_dlclkp_4_1:25 l_dlclkp_4_1:26 44.01411042
27 l_dlclkp_4_1:26 l_dlclkp_4_1:27 44.01411042
28 l_dlclkp_4_1:27 l_dlclkp_4_1:28 44.01411042
29 l_dlclkp_4_1:28 l_dlclkp_4_1:29 44.01411042
30 l_dlclkp_4_1:29 l_dlclkp_4_1:30 44.01411042
31 l_dlclkp_4_1:30 l_dlclkp_4_1:31 44.01411042
32 l_dlclkp_4_1:31 l_dlclkp_4_1:32 44.01411042
33 l_dlclkp_4_1:32 l_dlclkp_4_1:33 44.01411042
34 l_dlclkp_4_1:33 l_dlclkp_4_1:34 44.01411042
35 l_dlclkp_4_1:34 l_dlclkp_4_1:35 44.01411042
36 l_dlclkp_4_1:35 l_dlclkp_4_1:36 44.01411042
37 l_dlclkp_4_1:36 l_dlclkp_4_1:37 44.01411042
38 l_dlclkp_4_1:37 l_dlclkp_4_1:38 44.01411042
39 l_dlclkp_4_1:38 l_dlclkp_4_1:39 43.82547018
40 l_dlclkp_4_1:39 l_dlclkp_4_1:40 43.82547018
41 l_dlclkp_4_1:40 l_dlclkp_4_1:41 43.82547018
42 l_dlclkp_4_1:41 l_dlclkp_4_1:42 43.82547018
43 l_dlclkp_4_1:42 l_dlclkp_4_1:43 43.82547018
44 l_dlclkp_4_1:43 l_dlclkp_4_1:44 43.82547018
45 l_dlclkp_4_1:44 l_dlclkp_4_1:45 43.82547018
46 l_dlclkp_4_1:45 l_dlclkp_4_1:46 33.75014038
47 l_dlclkp_4_1:46 l_dlclkp_4_1:47 33.75014038
48 l_dlclkp_4_1:47 l_dlclkp_4_1:48 43.61179785
49 l_dlclkp_4_1:48 l_dlclkp_4_1:49 43.61179785
50 l_dlclkp_4_1:49 l_dlclkp_4_1:50 43.61179785
51 l_dlclkp_4_1:50 l_dlclkp_4_1:51 43.61179785
52 l_dlclkp_4_1:51 l_dlclkp_4_1:52 43.61179785
53 l_dlclkp_4_1:52 l_dlclkp_4_1:53 43.61179785
54 l_dlclkp_4_1:53 l_dlclkp_4_1:54 43.61179785
55 l_dlclkp_4_1:54 l_dlclkp_4_1:55 43.61179785
56 l_dlclkp_4_1:55 l_dlclkp_4_1:56 43.61179785
57 l_dlclkp_4_1:56 l_dlclkp_4_1:57 43.61179785
58 l_dlclkp_4_1:57 l_dlclkp_4_1:58 43.61179785
59 l_dlclkp_4_1:58 l_dlclkp_4_1:59 43.61179785
60 l_dlclkp_4_1:59 l_dlclkp_4_1:60 43.61179785
61 l_dlclkp_4_1:60 l_dlclkp_4_1:61 43.61179785
62 l_dlclkp_4_1:61 l_dlclkp_4_1:62 43.61179785
63 l_dlclkp_4_1:62 l_dlclkp_4_1:63 43.61179785
64 l_dlclkp_4_1:63 l_dlclkp_4_1:64 43.61179785
65 l_dlclkp_4_1:64 l_dlclkp_4_1:65 43.61179785
66 l_dlclkp_4_1:47 l_dlclkp_4_1:66 13.749146
67 l_dlclkp_4_1:66 l_dlclkp_4_1_u1:SCD 102.5468082
68 l_dlclkp_4_1:65 l_dlclkp_4_1:67 13.749146
69 l_dlclkp_4_1:67 l_dlclkp_4_1_u2:SCD 90.19877457
70 l_dlclkp_4_1:45 l_dlclkp_4_1:68 13.749146
71 l_dlclkp_4_1:68 l_dlclkp_4_1_u3:CLK 32.8220675
72 l_dlclkp_4_1:38 l_dlclkp_4_1:69 13.749146
73 l_dlclkp_4_1:69 l_dlclkp_4_1_u4:D 66.94224647
74 l_dlclkp_4_1:23 l_dlclkp_4_1:70 13.749146
75 l_dlclkp_4_1:70 l_dlclkp_4_1_u5:D 39.8073175
*END

*D_NET l_dfxbp_2_0 258.1423154

*CONN
*I l_dfxbp_2_0_u0:Q_N O *D sky130_fd_sc_hd__dfxbp_2
*I l_dfxbp_2_0_u1:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I l_dfxbp_2_0_u2:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I l_dfxbp_2_0_u3:D I *D sky130_fd_sc_hd__dlxtn_2
*I l_dfxbp_2_0_u4:D I *D sky130_fd_sc_hd__dfxbp_2
*I l_dfxbp_2_0_u5:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I l_dfxbp_2_0_u6:D I *D sky130_fd_sc_hd__dlxtn_2

*CAP
1 l_dfxbp_2_0_u0:Q_N 0.06263798611
2 l_dfxbp_2_0_u1:CLK 0.06886671008
3 l_dfxbp_2_0_u2:CLK 0.08757292492
4 l_dfxbp_2_0_u3:D 0.03722894901
5 l_dfxbp_2_0_u4:D 0.04827680301
6 l_dfxbp_2_0_u5:SCD 0.05440253452
7 l_dfxbp_2_0_u6:D 0.03423429989
8 l_dfxbp_2_0:1 0.06263798611
9 l_dfxbp_2_0:2 4.131256531
10 l_dfxbp_2_0:3 8.262513062
11 l_dfxbp_2_0:4 8.262513062
12 l_dfxbp_2_0:5 8.262513062
13 l_dfxbp_2_0:6 8.262513062
14 l_dfxbp_2_0:7 8.262513062
15 l_dfxbp_2_0:8 8.262513062
16 l_dfxbp_2_0:9 8.262513062
17 l_dfxbp_2_0:10 8.262513062
18 l_dfxbp_2_0:11 8.262513062
19 l_dfxbp_2_0:12 7.989242427
20 l_dfxbp_2_0:13 7.715971792
21 l_dfxbp_2_0:14 7.715971792
22 l_dfxbp_2_0:15 7.715971792
23 l_dfxbp_2_0:16 7.225415641
24 l_dfxbp_2_0:17 6.73485949
25 l_dfxbp_2_0:18 6.73485949
26 l_dfxbp_2_0:19 6.73485949
27 l_dfxbp_2_0:20 7.422398919
28 l_dfxbp_2_0:21 8.109938349
29 l_dfxbp_2_0:22 8.109938349
30 l_dfxbp_2_0:23 8.109938349
31 l_dfxbp_2_0:24 8.109938349
32 l_dfxbp_2_0:25 8.109938349
33 l_dfxbp_2_0:26 7.975361551
34 l_dfxbp_2_0:27 7.697080152
35 l_dfxbp_2_0:28 7.553375551
36 l_dfxbp_2_0:29 7.553375551
37 l_dfxbp_2_0:30 7.553375551
38 l_dfxbp_2_0:31 7.553375551
39 l_dfxbp_2_0:32 7.553375551
40 l_dfxbp_2_0:33 7.553375551
41 l_dfxbp_2_0:34 7.553375551
42 l_dfxbp_2_0:35 3.776687775
43 l_dfxbp_2_0:36 0.06886671008
44 l_dfxbp_2_0:37 0.08757292492
45 l_dfxbp_2_0:38 0.03722894901
46 l_dfxbp_2_0:39 0.04827680301
47 l_dfxbp_2_0:40 0.05440253452
48 l_dfxbp_2_0:41 0.03423429989

*RES
1 l_dfxbp_2_0_u0:Q_N l_dfxbp_2_0:1 59.97200645
2 l_dfxbp_2_0:1 l_dfxbp_2_0:2 9.249146
3 l_dfxbp_2_0:2 l_dfxbp_2_0:3 42.79969783
4 l_dfxbp_2_0:3 l_dfxbp_2_0:4 42.79969783
5 l_dfxbp_2_0:4 l_dfxbp_2_0:5 42.79969783
6 l_dfxbp_2_0:5 l_dfxbp_2_0:6 42.79969783
7 l_dfxbp_2_0:6 l_dfxbp_2_0:7 42.79969783
8 l_dfxbp_2_0:7 l_dfxbp_2_0:8 42.79969783
9 l_dfxbp_2_0:8 l_dfxbp_2_0:9 42.79969783
10 l_dfxbp_2_0:9 l_dfxbp_2_0:10 42.79969783
11 l_dfxbp_2_0:10 l_dfxbp_2_0:11 42.79969783
12 l_dfxbp_2_0:11 l_dfxbp_2_0:12 42.79969783
13 l_dfxbp_2_0:12 l_dfxbp_2_0:13 39.96862198
14 l_dfxbp_2_0:13 l_dfxbp_2_0:14 39.96862198
15 l_dfxbp_2_0:14 l_dfxbp_2_0:15 39.96862198
16 l_dfxbp_2_0:15 l_dfxbp_2_0:16 39.96862198
17 l_dfxbp_2_0:16 l_dfxbp_2_0:17 34.88647448
18 l_dfxbp_2_0:17 l_dfxbp_2_0:18 34.88647448
19 l_dfxbp_2_0:18 l_dfxbp_2_0:19 34.88647448
20 l_dfxbp_2_0:19 l_dfxbp_2_0:20 34.88647448
21 l_dfxbp_2_0:20 l_dfxbp_2_0:21 42.00936303
22 l_dfxbp_2_0:21 l_dfxbp_2_0:22 42.00936303
23 l_dfxbp_2_0:22 l_dfxbp_2_0:23 42.00936303
24 l_dfxbp_2_0:23 l_dfxbp_2_0:24 42.00936303
25 l_dfxbp_2_0:24 l_dfxbp_2_0:25 42.00936303
26 l_dfxbp_2_0:25 l_dfxbp_2_0:26 42.00936303
27 l_dfxbp_2_0:26 l_dfxbp_2_0:27 40.61515131
28 l_dfxbp_2_0:27 l_dfxbp_2_0:28 39.1263758
29 l_dfxbp_2_0:28 l_dfxbp_2_0:29 39.1263758
30 l_dfxbp_2_0:29 l_dfxbp_2_0:30 39.1263758
31 l_dfxbp_2_0:30 l_dfxbp_2_0:31 39.1263758
32 l_dfxbp_2_0:31 l_dfxbp_2_0:32 39.1263758
33 l_dfxbp_2_0:32 l_dfxbp_2_0:33 39.1263758
34 l_dfxbp_2_0:33 l_dfxbp_2_0:34 39.1263758
35 l_dfxbp_2_0:34 l_dfxbp_2_0:35 39.1263758
36 l_dfxbp_2_0:26 l_dfxbp_2_0:36 9.249146
37 l_dfxbp_2_0:36 l_dfxbp_2_0_u1:CLK 65.93562529
38 l_dfxbp_2_0:12 l_dfxbp_2_0:37 9.249146
39 l_dfxbp_2_0:37 l_dfxbp_2_0_u2:CLK 83.84567168
40 l_dfxbp_2_0:16 l_dfxbp_2_0:38 9.249146
41 l_dfxbp_2_0:38 l_dfxbp_2_0_u3:D 35.64442136
42 l_dfxbp_2_0:35 l_dfxbp_2_0:39 9.249146
43 l_dfxbp_2_0:39 l_dfxbp_2_0_u4:D 46.22205983
44 l_dfxbp_2_0:27 l_dfxbp_2_0:40 9.249146
45 l_dfxbp_2_0:40 l_dfxbp_2_0_u5:SCD 52.08706974
46 l_dfxbp_2_0:20 l_dfxbp_2_0:41 9.249146
47 l_dfxbp_2_0:41 l_dfxbp_2_0_u6:D 32.77722962
*END

*D_NET l_dfxbp_2_1 256.1783635

*CONN
*I l_dfxbp_2_1_u0:Q_N O *D sky130_fd_sc_hd__dfxbp_2
*I l_dfxbp_2_1_u1:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I l_dfxbp_2_1_u2:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I l_dfxbp_2_1_u3:D I *D sky130_fd_sc_hd__dfxbp_2
*I l_dfxbp_2_1_u4:D I *D sky130_fd_sc_hd__dfxbp_2

*CAP
1 l_dfxbp_2_1_u0:Q_N 0.08771247708
2 l_dfxbp_2_1_u1:SCD 0.06797696948
3 l_dfxbp_2_1_u2:CLK 0.03071797968
4 l_dfxbp_2_1_u3:D 0.05650969602
5 l_dfxbp_2_1_u4:D 0.05971060671
6 l_dfxbp_2_1:1 0.08771247708
7 l_dfxbp_2_1:2 3.260212686
8 l_dfxbp_2_1:3 6.520425372
9 l_dfxbp_2_1:4 6.520425372
10 l_dfxbp_2_1:5 6.520425372
11 l_dfxbp_2_1:6 6.520425372
12 l_dfxbp_2_1:7 6.520425372
13 l_dfxbp_2_1:8 6.050622336
14 l_dfxbp_2_1:9 5.580819301
15 l_dfxbp_2_1:10 5.580819301
16 l_dfxbp_2_1:11 5.580819301
17 l_dfxbp_2_1:12 5.580819301
18 l_dfxbp_2_1:13 6.138056228
19 l_dfxbp_2_1:14 6.695293156
20 l_dfxbp_2_1:15 6.695293156
21 l_dfxbp_2_1:16 6.695293156
22 l_dfxbp_2_1:17 6.695293156
23 l_dfxbp_2_1:18 6.695293156
24 l_dfxbp_2_1:19 6.695293156
25 l_dfxbp_2_1:20 6.720965797
26 l_dfxbp_2_1:21 6.746638437
27 l_dfxbp_2_1:22 6.746638437
28 l_dfxbp_2_1:23 6.746638437
29 l_dfxbp_2_1:24 6.746638437
30 l_dfxbp_2_1:25 6.746638437
31 l_dfxbp_2_1:26 6.746638437
32 l_dfxbp_2_1:27 6.746638437
33 l_dfxbp_2_1:28 6.746638437
34 l_dfxbp_2_1:29 6.746638437
35 l_dfxbp_2_1:30 6.746638437
36 l_dfxbp_2_1:31 6.746638437
37 l_dfxbp_2_1:32 6.746638437
38 l_dfxbp_2_1:33 6.746638437
39 l_dfxbp_2_1:34 6.746638437
40 l_dfxbp_2_1:35 6.746638437
41 l_dfxbp_2_1:36 6.746638437
42 l_dfxbp_2_1:37 6.746638437
43 l_dfxbp_2_1:38 6.746638437
44 l_dfxbp_2_1:39 6.746638437
45 l_dfxbp_2_1:40 6.746638437
46 l_dfxbp_2_1:41 3.373319218
47 l_dfxbp_2_1:42 0.06797696948
48 l_dfxbp_2_1:43 0.03071797968
49 l_dfxbp_2_1:44 0.05650969602
50 l_dfxbp_2_1:45 0.05971060671

*RES
1 l_dfxbp_2_1_u0:Q_N l_dfxbp_2_1:1 83.97928426
2 l_dfxbp_2_1:1 l_dfxbp_2_1:2 13.749146
3 l_dfxbp_2_1:2 l_dfxbp_2_1:3 42.73625197
4 l_dfxbp_2_1:3 l_dfxbp_2_1:4 42.73625197
5 l_dfxbp_2_1:4 l_dfxbp_2_1:5 42.73625197
6 l_dfxbp_2_1:5 l_dfxbp_2_1:6 42.73625197
7 l_dfxbp_2_1:6 l_dfxbp_2_1:7 42.73625197
8 l_dfxbp_2_1:7 l_dfxbp_2_1:8 42.73625197
9 l_dfxbp_2_1:8 l_dfxbp_2_1:9 36.57787433
10 l_dfxbp_2_1:9 l_dfxbp_2_1:10 36.57787433
11 l_dfxbp_2_1:10 l_dfxbp_2_1:11 36.57787433
12 l_dfxbp_2_1:11 l_dfxbp_2_1:12 36.57787433
13 l_dfxbp_2_1:12 l_dfxbp_2_1:13 36.57787433
14 l_dfxbp_2_1:13 l_dfxbp_2_1:14 43.88237255
15 l_dfxbp_2_1:14 l_dfxbp_2_1:15 43.88237255
16 l_dfxbp_2_1:15 l_dfxbp_2_1:16 43.88237255
17 l_dfxbp_2_1:16 l_dfxbp_2_1:17 43.88237255
18 l_dfxbp_2_1:17 l_dfxbp_2_1:18 43.88237255
19 l_dfxbp_2_1:18 l_dfxbp_2_1:19 43.88237255
20 l_dfxbp_2_1:19 l_dfxbp_2_1:20 43.88237255
21 l_dfxbp_2_1:20 l_dfxbp_2_1:21 44.21890041
22 l_dfxbp_2_1:21 l_dfxbp_2_1:22 44.21890041
23 l_dfxbp_2_1:22 l_dfxbp_2_1:23 44.21890041
24 l_dfxbp_2_1:23 l_dfxbp_2_1:24 44.21890041
25 l_dfxbp_2_1:24 l_dfxbp_2_1:25 44.21890041
26 l_dfxbp_2_1:25 l_dfxbp_2_1:26 44.21890041
27 l_dfxbp_2_1:26 l_dfxbp_2_1:27 44.21890041
28 l_dfxbp_2_1:27 l_dfxbp_2_1:28 44.21890041
29 l_dfxbp_2_1:28 l_dfxbp_2_1:29 44.21890041
30 l_dfxbp_2_1:29 l_dfxbp_2_1:30 44.21890041
31 l_dfxbp_2_1:30 l_dfxbp_2_1:31 44.21890041
32 l_dfxbp_2_1:31 l_dfxbp_2_1:32 44.21890041
33 l_dfxbp_2_1:32 l_dfxbp_2_1:33 44.21890041
34 l_dfxbp_2_1:33 l_dfxbp_2_1:34 44.21890041
35 l_dfxbp_2_1:34 l_dfxbp_2_1:35 44.21890041
36 l_dfxbp_2_1:35 l_dfxbp_2_1:36 44.21890041
37 l_dfxbp_2_1:36 l_dfxbp_2_1:37 44.21890041
38 l_dfxbp_2_1:37 l_dfxbp_2_1:38 44.21890041
39 l_dfxbp_2_1:38 l_dfxbp_2_1:39 44.21890041
40 l_dfxbp_2_1:39 l_dfxbp_2_1:40 44.21890041
41 l_dfxbp_2_1:40 l_dfxbp_2_1:41 44.21890041
42 l_dfxbp_2_1:13 l_dfxbp_2_1:42 13.749146
43 l_dfxbp_2_1:42 l_dfxbp_2_1_u1:SCD 65.08375357
44 l_dfxbp_2_1:41 l_dfxbp_2_1:43 13.749146
45 l_dfxbp_2_1:43 l_dfxbp_2_1_u2:CLK 29.41057
46 l_dfxbp_2_1:8 l_dfxbp_2_1:44 13.749146
47 l_dfxbp_2_1:44 l_dfxbp_2_1_u3:D 54.10454685
48 l_dfxbp_2_1:20 l_dfxbp_2_1:45 13.749146
49 l_dfxbp_2_1:45 l_dfxbp_2_1_u4:D 57.16922131
*END
