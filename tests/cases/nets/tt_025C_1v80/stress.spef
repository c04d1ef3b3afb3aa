// Written by Gipicap; do not edit. Run: gipicap nets --corner tt_025C_1v80, seeds tests/cases/nets/seeds.toml, wire RC $FLOW_HOME/platforms/sky130hd/setRC.tcl, pin capacitance from liberty/tt_025C_1v80. Wire capacitance only; the receivers' pins are in their Liberty.
*SPEF "IEEE 1481-1998"
*DESIGN "nets_stress"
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

*D_NET s_dfrtp_1_0 20.29680954

*CONN
*I s_dfrtp_1_0_u0:Q O *D sky130_fd_sc_hd__dfrtp_1
*I s_dfrtp_1_0_u1:SCD I *D sky130_fd_sc_hd__sdfxtp_4

*CAP
1 s_dfrtp_1_0_u0:Q 0.6446494135
2 s_dfrtp_1_0_u1:SCD 0.6349448593
3 s_dfrtp_1_0:1 1.289298827
4 s_dfrtp_1_0:2 1.289298827
5 s_dfrtp_1_0:3 0.6446494135
6 s_dfrtp_1_0:4 0.5845478495
7 s_dfrtp_1_0:5 1.169095699
8 s_dfrtp_1_0:6 1.169095699
9 s_dfrtp_1_0:7 0.5845478495
10 s_dfrtp_1_0:8 0.6627859564
11 s_dfrtp_1_0:9 1.325571913
12 s_dfrtp_1_0:10 1.325571913
13 s_dfrtp_1_0:11 1.325571913
14 s_dfrtp_1_0:12 0.6627859564
15 s_dfrtp_1_0:13 0.6349448593
16 s_dfrtp_1_0:14 1.269889719
17 s_dfrtp_1_0:15 1.269889719
18 s_dfrtp_1_0:16 1.269889719
19 s_dfrtp_1_0:17 1.269889719
20 s_dfrtp_1_0:18 1.269889719

*RES
1 s_dfrtp_1_0_u0:Q s_dfrtp_1_0:1 617.2120335
2 s_dfrtp_1_0:1 s_dfrtp_1_0:2 617.2120335
3 s_dfrtp_1_0:2 s_dfrtp_1_0:3 617.2120335
4 s_dfrtp_1_0:3 s_dfrtp_1_0:4 9.249146
5 s_dfrtp_1_0:4 s_dfrtp_1_0:5 6.055898765
6 s_dfrtp_1_0:5 s_dfrtp_1_0:6 6.055898765
7 s_dfrtp_1_0:6 s_dfrtp_1_0:7 6.055898765
8 s_dfrtp_1_0:7 s_dfrtp_1_0:8 4.5
9 s_dfrtp_1_0:8 s_dfrtp_1_0:9 8.688079694
10 s_dfrtp_1_0:9 s_dfrtp_1_0:10 8.688079694
11 s_dfrtp_1_0:10 s_dfrtp_1_0:11 8.688079694
12 s_dfrtp_1_0:11 s_dfrtp_1_0:12 8.688079694
13 s_dfrtp_1_0:12 s_dfrtp_1_0:13 13.749146
14 s_dfrtp_1_0:13 s_dfrtp_1_0:14 607.9205217
15 s_dfrtp_1_0:14 s_dfrtp_1_0:15 607.9205217
16 s_dfrtp_1_0:15 s_dfrtp_1_0:16 607.9205217
17 s_dfrtp_1_0:16 s_dfrtp_1_0:17 607.9205217
18 s_dfrtp_1_0:17 s_dfrtp_1_0:18 607.9205217
19 s_dfrtp_1_0:18 s_dfrtp_1_0_u1:SCD 607.9205217
*END

*D_NET s_sdfxtp_4_0 63.35020214

*CONN
*I s_sdfxtp_4_0_u0:Q O *D sky130_fd_sc_hd__sdfxtp_4
*I s_sdfxtp_4_0_u1:CLK I *D sky130_fd_sc_hd__dlclkp_4
*I s_sdfxtp_4_0_u2:DE I *D sky130_fd_sc_hd__edfxtp_1

*CAP
1 s_sdfxtp_4_0_u0:Q 0.6333963389
2 s_sdfxtp_4_0_u1:CLK 0.7163771879
3 s_sdfxtp_4_0_u2:DE 0.6611057785
4 s_sdfxtp_4_0:1 1.266792678
5 s_sdfxtp_4_0:2 1.266792678
6 s_sdfxtp_4_0:3 0.6333963389
7 s_sdfxtp_4_0:4 1.005950206
8 s_sdfxtp_4_0:5 2.011900411
9 s_sdfxtp_4_0:6 2.011900411
10 s_sdfxtp_4_0:7 2.011900411
11 s_sdfxtp_4_0:8 2.011900411
12 s_sdfxtp_4_0:9 2.011900411
13 s_sdfxtp_4_0:10 2.011900411
14 s_sdfxtp_4_0:11 2.011900411
15 s_sdfxtp_4_0:12 2.011900411
16 s_sdfxtp_4_0:13 2.011900411
17 s_sdfxtp_4_0:14 1.005950206
18 s_sdfxtp_4_0:15 0.6304592255
19 s_sdfxtp_4_0:16 1.260918451
20 s_sdfxtp_4_0:17 1.260918451
21 s_sdfxtp_4_0:18 1.260918451
22 s_sdfxtp_4_0:19 1.260918451
23 s_sdfxtp_4_0:20 1.260918451
24 s_sdfxtp_4_0:21 1.260918451
25 s_sdfxtp_4_0:22 1.260918451
26 s_sdfxtp_4_0:23 1.260918451
27 s_sdfxtp_4_0:24 0.6304592255
28 s_sdfxtp_4_0:25 0.7163771879
29 s_sdfxtp_4_0:26 1.432754376
30 s_sdfxtp_4_0:27 1.432754376
31 s_sdfxtp_4_0:28 0.7205009755
32 s_sdfxtp_4_0:29 1.441001951
33 s_sdfxtp_4_0:30 1.441001951
34 s_sdfxtp_4_0:31 1.441001951
35 s_sdfxtp_4_0:32 1.441001951
36 s_sdfxtp_4_0:33 1.441001951
37 s_sdfxtp_4_0:34 1.441001951
38 s_sdfxtp_4_0:35 1.441001951
39 s_sdfxtp_4_0:36 1.441001951
40 s_sdfxtp_4_0:37 1.441001951
41 s_sdfxtp_4_0:38 1.441001951
42 s_sdfxtp_4_0:39 0.7205009755
43 s_sdfxtp_4_0:40 0.6611057785
44 s_sdfxtp_4_0:41 1.322211557
45 s_sdfxtp_4_0:42 1.322211557
46 s_sdfxtp_4_0:43 1.322211557
47 s_sdfxtp_4_0:44 1.322211557
48 s_sdfxtp_4_0:45 1.322211557

*RES
1 s_sdfxtp_4_0_u0:Q s_sdfxtp_4_0:1 606.437909
2 s_sdfxtp_4_0:1 s_sdfxtp_4_0:2 606.437909
3 s_sdfxtp_4_0:2 s_sdfxtp_4_0:3 606.437909
4 s_sdfxtp_4_0:3 s_sdfxtp_4_0:4 17.117932
5 s_sdfxtp_4_0:4 s_sdfxtp_4_0:5 1.466607096
6 s_sdfxtp_4_0:5 s_sdfxtp_4_0:6 1.466607096
7 s_sdfxtp_4_0:6 s_sdfxtp_4_0:7 1.466607096
8 s_sdfxtp_4_0:7 s_sdfxtp_4_0:8 1.466607096
9 s_sdfxtp_4_0:8 s_sdfxtp_4_0:9 1.466607096
10 s_sdfxtp_4_0:9 s_sdfxtp_4_0:10 1.466607096
11 s_sdfxtp_4_0:10 s_sdfxtp_4_0:11 1.466607096
12 s_sdfxtp_4_0:11 s_sdfxtp_4_0:12 1.466607096
13 s_sdfxtp_4_0:12 s_sdfxtp_4_0:13 1.466607096
14 s_sdfxtp_4_0:13 s_sdfxtp_4_0:14 1.466607096
15 s_sdfxtp_4_0:14 s_sdfxtp_4_0:15 3.368786
16 s_sdfxtp_4_0:15 s_sdfxtp_4_0:16 8.264327182
17 s_sdfxtp_4_0:16 s_sdfxtp_4_0:17 8.264327182
18 s_sdfxtp_4_0:17 s_sdfxtp_4_0:18 8.264327182
19 s_sdfxtp_4_0:18 s_sdfxtp_4_0:19 8.264327182
20 s_sdfxtp_4_0:19 s_sdfxtp_4_0:20 8.264327182
21 s_sdfxtp_4_0:20 s_sdfxtp_4_0:21 8.264327182
22 s_sdfxtp_4_0:21 s_sdfxtp_4_0:22 8.264327182
23 s_sdfxtp_4_0:22 s_sdfxtp_4_0:23 8.264327182
24 s_sdfxtp_4_0:23 s_sdfxtp_4_0:24 8.264327182
25 s_sdfxtp_4_0:24 s_sdfxtp_4_0:25 13.749146
26 s_sdfxtp_4_0:25 s_sdfxtp_4_0:26 685.8869513
27 s_sdfxtp_4_0:26 s_sdfxtp_4_0:27 685.8869513
28 s_sdfxtp_4_0:27 s_sdfxtp_4_0_u1:CLK 685.8869513
29 s_sdfxtp_4_0:14 s_sdfxtp_4_0:28 0.376635
30 s_sdfxtp_4_0:28 s_sdfxtp_4_0:29 1.524391106
31 s_sdfxtp_4_0:29 s_sdfxtp_4_0:30 1.524391106
32 s_sdfxtp_4_0:30 s_sdfxtp_4_0:31 1.524391106
33 s_sdfxtp_4_0:31 s_sdfxtp_4_0:32 1.524391106
34 s_sdfxtp_4_0:32 s_sdfxtp_4_0:33 1.524391106
35 s_sdfxtp_4_0:33 s_sdfxtp_4_0:34 1.524391106
36 s_sdfxtp_4_0:34 s_sdfxtp_4_0:35 1.524391106
37 s_sdfxtp_4_0:35 s_sdfxtp_4_0:36 1.524391106
38 s_sdfxtp_4_0:36 s_sdfxtp_4_0:37 1.524391106
39 s_sdfxtp_4_0:37 s_sdfxtp_4_0:38 1.524391106
40 s_sdfxtp_4_0:38 s_sdfxtp_4_0:39 1.524391106
41 s_sdfxtp_4_0:39 s_sdfxtp_4_0:40 17.494567
42 s_sdfxtp_4_0:40 s_sdfxtp_4_0:41 632.9679876
43 s_sdfxtp_4_0:41 s_sdfxtp_4_0:42 632.9679876
44 s_sdfxtp_4_0:42 s_sdfxtp_4_0:43 632.9679876
45 s_sdfxtp_4_0:43 s_sdfxtp_4_0:44 632.9679876
46 s_sdfxtp_4_0:44 s_sdfxtp_4_0:45 632.9679876
47 s_sdfxtp_4_0:45 s_sdfxtp_4_0_u2:DE 632.9679876
*END

*D_NET s_edfxtp_1_0 27.7087933

*CONN
*I s_edfxtp_1_0_u0:Q O *D sky130_fd_sc_hd__edfxtp_1
*I s_edfxtp_1_0_u1:DE I *D sky130_fd_sc_hd__edfxtp_1
*I s_edfxtp_1_0_u2:D I *D sky130_fd_sc_hd__dlxtn_2
*I s_edfxtp_1_0_u3:D I *D sky130_fd_sc_hd__dfrtp_1

*CAP
1 s_edfxtp_1_0_u0:Q 0.658244303
2 s_edfxtp_1_0_u1:DE 0.7299759281
3 s_edfxtp_1_0_u2:D 0.7406706931
4 s_edfxtp_1_0_u3:D 0.6324932387
5 s_edfxtp_1_0:1 1.316488606
6 s_edfxtp_1_0:2 1.316488606
7 s_edfxtp_1_0:3 0.658244303
8 s_edfxtp_1_0:4 0.4537905683
9 s_edfxtp_1_0:5 0.9075811365
10 s_edfxtp_1_0:6 0.4537905683
11 s_edfxtp_1_0:7 0.5735511552
12 s_edfxtp_1_0:8 1.14710231
13 s_edfxtp_1_0:9 0.5735511552
14 s_edfxtp_1_0:10 0.7299759281
15 s_edfxtp_1_0:11 1.459951856
16 s_edfxtp_1_0:12 1.459951856
17 s_edfxtp_1_0:13 1.459951856
18 s_edfxtp_1_0:14 0.3711471545
19 s_edfxtp_1_0:15 0.742294309
20 s_edfxtp_1_0:16 0.3711471545
21 s_edfxtp_1_0:17 0.7406706931
22 s_edfxtp_1_0:18 1.481341386
23 s_edfxtp_1_0:19 1.481341386
24 s_edfxtp_1_0:20 1.481341386
25 s_edfxtp_1_0:21 0.6701265444
26 s_edfxtp_1_0:22 0.6701265444
27 s_edfxtp_1_0:23 0.6324932387
28 s_edfxtp_1_0:24 1.264986477
29 s_edfxtp_1_0:25 1.264986477
30 s_edfxtp_1_0:26 1.264986477

*RES
1 s_edfxtp_1_0_u0:Q s_edfxtp_1_0:1 630.2283013
2 s_edfxtp_1_0:1 s_edfxtp_1_0:2 630.2283013
3 s_edfxtp_1_0:2 s_edfxtp_1_0:3 630.2283013
4 s_edfxtp_1_0:3 s_edfxtp_1_0:4 9.249146
5 s_edfxtp_1_0:4 s_edfxtp_1_0:5 4.701257124
6 s_edfxtp_1_0:5 s_edfxtp_1_0:6 4.701257124
7 s_edfxtp_1_0:6 s_edfxtp_1_0:7 4.5
8 s_edfxtp_1_0:7 s_edfxtp_1_0:8 7.518352037
9 s_edfxtp_1_0:8 s_edfxtp_1_0:9 7.518352037
10 s_edfxtp_1_0:9 s_edfxtp_1_0:10 13.749146
11 s_edfxtp_1_0:10 s_edfxtp_1_0:11 698.906906
12 s_edfxtp_1_0:11 s_edfxtp_1_0:12 698.906906
13 s_edfxtp_1_0:12 s_edfxtp_1_0:13 698.906906
14 s_edfxtp_1_0:13 s_edfxtp_1_0_u1:DE 698.906906
15 s_edfxtp_1_0:6 s_edfxtp_1_0:14 4.5
16 s_edfxtp_1_0:14 s_edfxtp_1_0:15 4.865154467
17 s_edfxtp_1_0:15 s_edfxtp_1_0:16 4.865154467
18 s_edfxtp_1_0:16 s_edfxtp_1_0:17 13.749146
19 s_edfxtp_1_0:17 s_edfxtp_1_0:18 709.1464835
20 s_edfxtp_1_0:18 s_edfxtp_1_0:19 709.1464835
21 s_edfxtp_1_0:19 s_edfxtp_1_0:20 709.1464835
22 s_edfxtp_1_0:20 s_edfxtp_1_0_u2:D 709.1464835
23 s_edfxtp_1_0:6 s_edfxtp_1_0:21 4.5
24 s_edfxtp_1_0:21 s_edfxtp_1_0:22 8.784303238
25 s_edfxtp_1_0:22 s_edfxtp_1_0:23 13.749146
26 s_edfxtp_1_0:23 s_edfxtp_1_0:24 605.5732463
27 s_edfxtp_1_0:24 s_edfxtp_1_0:25 605.5732463
28 s_edfxtp_1_0:25 s_edfxtp_1_0:26 605.5732463
29 s_edfxtp_1_0:26 s_edfxtp_1_0_u3:D 605.5732463
*END

*D_NET s_dlxtn_2_0 40.61134198

*CONN
*I s_dlxtn_2_0_u0:Q O *D sky130_fd_sc_hd__dlxtn_2
*I s_dlxtn_2_0_u1:D I *D sky130_fd_sc_hd__dlxtn_2
*I s_dlxtn_2_0_u2:D I *D sky130_fd_sc_hd__dfrtp_1
*I s_dlxtn_2_0_u3:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I s_dlxtn_2_0_u4:D I *D sky130_fd_sc_hd__dfxbp_2

*CAP
1 s_dlxtn_2_0_u0:Q 0.7396301181
2 s_dlxtn_2_0_u1:D 0.6332439619
3 s_dlxtn_2_0_u2:D 0.6319854441
4 s_dlxtn_2_0_u3:CLK 0.7428497467
5 s_dlxtn_2_0_u4:D 0.5916992318
6 s_dlxtn_2_0:1 1.479260236
7 s_dlxtn_2_0:2 1.479260236
8 s_dlxtn_2_0:3 1.479260236
9 s_dlxtn_2_0:4 0.7396301181
10 s_dlxtn_2_0:5 0.432266635
11 s_dlxtn_2_0:6 0.8645332701
12 s_dlxtn_2_0:7 0.432266635
13 s_dlxtn_2_0:8 0.4746364953
14 s_dlxtn_2_0:9 0.9492729905
15 s_dlxtn_2_0:10 0.9492729905
16 s_dlxtn_2_0:11 0.4746364953
17 s_dlxtn_2_0:12 0.6332439619
18 s_dlxtn_2_0:13 1.266487924
19 s_dlxtn_2_0:14 1.266487924
20 s_dlxtn_2_0:15 1.266487924
21 s_dlxtn_2_0:16 1.266487924
22 s_dlxtn_2_0:17 0.6482030079
23 s_dlxtn_2_0:18 0.6482030079
24 s_dlxtn_2_0:19 0.6319854441
25 s_dlxtn_2_0:20 1.263970888
26 s_dlxtn_2_0:21 1.263970888
27 s_dlxtn_2_0:22 1.263970888
28 s_dlxtn_2_0:23 1.263970888
29 s_dlxtn_2_0:24 1.263970888
30 s_dlxtn_2_0:25 0.6372368252
31 s_dlxtn_2_0:26 1.27447365
32 s_dlxtn_2_0:27 0.6372368252
33 s_dlxtn_2_0:28 0.7428497467
34 s_dlxtn_2_0:29 1.485699493
35 s_dlxtn_2_0:30 1.485699493
36 s_dlxtn_2_0:31 0.5275174875
37 s_dlxtn_2_0:32 1.055034975
38 s_dlxtn_2_0:33 1.055034975
39 s_dlxtn_2_0:34 0.5275174875
40 s_dlxtn_2_0:35 0.5916992318
41 s_dlxtn_2_0:36 1.183398464
42 s_dlxtn_2_0:37 1.183398464
43 s_dlxtn_2_0:38 1.183398464

*RES
1 s_dlxtn_2_0_u0:Q s_dlxtn_2_0:1 708.1501972
2 s_dlxtn_2_0:1 s_dlxtn_2_0:2 708.1501972
3 s_dlxtn_2_0:2 s_dlxtn_2_0:3 708.1501972
4 s_dlxtn_2_0:3 s_dlxtn_2_0:4 708.1501972
5 s_dlxtn_2_0:4 s_dlxtn_2_0:5 9.249146
6 s_dlxtn_2_0:5 s_dlxtn_2_0:6 4.478269801
7 s_dlxtn_2_0:6 s_dlxtn_2_0:7 4.478269801
8 s_dlxtn_2_0:7 s_dlxtn_2_0:8 4.5
9 s_dlxtn_2_0:8 s_dlxtn_2_0:9 6.221736681
10 s_dlxtn_2_0:9 s_dlxtn_2_0:10 6.221736681
11 s_dlxtn_2_0:10 s_dlxtn_2_0:11 6.221736681
12 s_dlxtn_2_0:11 s_dlxtn_2_0:12 13.749146
13 s_dlxtn_2_0:12 s_dlxtn_2_0:13 606.2920174
14 s_dlxtn_2_0:13 s_dlxtn_2_0:14 606.2920174
15 s_dlxtn_2_0:14 s_dlxtn_2_0:15 606.2920174
16 s_dlxtn_2_0:15 s_dlxtn_2_0:16 606.2920174
17 s_dlxtn_2_0:16 s_dlxtn_2_0_u1:D 606.2920174
18 s_dlxtn_2_0:7 s_dlxtn_2_0:17 4.5
19 s_dlxtn_2_0:17 s_dlxtn_2_0:18 8.496920214
20 s_dlxtn_2_0:18 s_dlxtn_2_0:19 13.749146
21 s_dlxtn_2_0:19 s_dlxtn_2_0:20 605.0870642
22 s_dlxtn_2_0:20 s_dlxtn_2_0:21 605.0870642
23 s_dlxtn_2_0:21 s_dlxtn_2_0:22 605.0870642
24 s_dlxtn_2_0:22 s_dlxtn_2_0:23 605.0870642
25 s_dlxtn_2_0:23 s_dlxtn_2_0:24 605.0870642
26 s_dlxtn_2_0:24 s_dlxtn_2_0_u2:D 605.0870642
27 s_dlxtn_2_0:7 s_dlxtn_2_0:25 4.5
28 s_dlxtn_2_0:25 s_dlxtn_2_0:26 8.353170836
29 s_dlxtn_2_0:26 s_dlxtn_2_0:27 8.353170836
30 s_dlxtn_2_0:27 s_dlxtn_2_0:28 13.749146
31 s_dlxtn_2_0:28 s_dlxtn_2_0:29 711.2327928
32 s_dlxtn_2_0:29 s_dlxtn_2_0:30 711.2327928
33 s_dlxtn_2_0:30 s_dlxtn_2_0_u3:CLK 711.2327928
34 s_dlxtn_2_0:7 s_dlxtn_2_0:31 4.5
35 s_dlxtn_2_0:31 s_dlxtn_2_0:32 6.914923178
36 s_dlxtn_2_0:32 s_dlxtn_2_0:33 6.914923178
37 s_dlxtn_2_0:33 s_dlxtn_2_0:34 6.914923178
38 s_dlxtn_2_0:34 s_dlxtn_2_0:35 13.749146
39 s_dlxtn_2_0:35 s_dlxtn_2_0:36 566.515502
40 s_dlxtn_2_0:36 s_dlxtn_2_0:37 566.515502
41 s_dlxtn_2_0:37 s_dlxtn_2_0:38 566.515502
42 s_dlxtn_2_0:38 s_dlxtn_2_0_u4:D 566.515502
*END

*D_NET s_dlclkp_4_0 70.53119436

*CONN
*I s_dlclkp_4_0_u0:GCLK O *D sky130_fd_sc_hd__dlclkp_4
*I s_dlclkp_4_0_u1:D I *D sky130_fd_sc_hd__dfrtp_1
*I s_dlclkp_4_0_u2:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I s_dlclkp_4_0_u3:D I *D sky130_fd_sc_hd__dfxbp_2
*I s_dlclkp_4_0_u4:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I s_dlclkp_4_0_u5:CLK I *D sky130_fd_sc_hd__dlclkp_4

*CAP
1 s_dlclkp_4_0_u0:GCLK 0.6809327934
2 s_dlclkp_4_0_u1:D 0.08954364427
3 s_dlclkp_4_0_u2:CLK 0.5645495568
4 s_dlclkp_4_0_u3:D 0.08139160071
5 s_dlclkp_4_0_u4:SCD 0.06474896879
6 s_dlclkp_4_0_u5:CLK 0.6578178674
7 s_dlclkp_4_0:1 1.361865587
8 s_dlclkp_4_0:2 1.361865587
9 s_dlclkp_4_0:3 0.6809327934
10 s_dlclkp_4_0:4 0.688038791
11 s_dlclkp_4_0:5 1.376077582
12 s_dlclkp_4_0:6 1.376077582
13 s_dlclkp_4_0:7 0.688038791
14 s_dlclkp_4_0:8 0.6048896474
15 s_dlclkp_4_0:9 1.209779295
16 s_dlclkp_4_0:10 1.209779295
17 s_dlclkp_4_0:11 1.209779295
18 s_dlclkp_4_0:12 0.6048896474
19 s_dlclkp_4_0:13 0.7681798591
20 s_dlclkp_4_0:14 1.536359718
21 s_dlclkp_4_0:15 1.536359718
22 s_dlclkp_4_0:16 1.536359718
23 s_dlclkp_4_0:17 0.7681798591
24 s_dlclkp_4_0:18 0.5707945774
25 s_dlclkp_4_0:19 1.141589155
26 s_dlclkp_4_0:20 1.141589155
27 s_dlclkp_4_0:21 0.5707945774
28 s_dlclkp_4_0:22 0.4983257263
29 s_dlclkp_4_0:23 0.9966514526
30 s_dlclkp_4_0:24 0.9966514526
31 s_dlclkp_4_0:25 0.4983257263
32 s_dlclkp_4_0:26 0.08954364427
33 s_dlclkp_4_0:27 0.7149387114
34 s_dlclkp_4_0:28 1.429877423
35 s_dlclkp_4_0:29 1.429877423
36 s_dlclkp_4_0:30 1.429877423
37 s_dlclkp_4_0:31 1.429877423
38 s_dlclkp_4_0:32 0.7149387114
39 s_dlclkp_4_0:33 0.5645495568
40 s_dlclkp_4_0:34 1.129099114
41 s_dlclkp_4_0:35 1.129099114
42 s_dlclkp_4_0:36 1.129099114
43 s_dlclkp_4_0:37 0.4917263356
44 s_dlclkp_4_0:38 0.9834526713
45 s_dlclkp_4_0:39 0.9834526713
46 s_dlclkp_4_0:40 0.4917263356
47 s_dlclkp_4_0:41 0.08139160071
48 s_dlclkp_4_0:42 0.6709043749
49 s_dlclkp_4_0:43 1.34180875
50 s_dlclkp_4_0:44 0.6709043749
51 s_dlclkp_4_0:45 0.06474896879
52 s_dlclkp_4_0:46 1.02843904
53 s_dlclkp_4_0:47 2.056878079
54 s_dlclkp_4_0:48 2.056878079
55 s_dlclkp_4_0:49 2.056878079
56 s_dlclkp_4_0:50 2.056878079
57 s_dlclkp_4_0:51 2.056878079
58 s_dlclkp_4_0:52 2.056878079
59 s_dlclkp_4_0:53 2.056878079
60 s_dlclkp_4_0:54 2.056878079
61 s_dlclkp_4_0:55 2.056878079
62 s_dlclkp_4_0:56 1.02843904
63 s_dlclkp_4_0:57 0.6578178674
64 s_dlclkp_4_0:58 1.315635735
65 s_dlclkp_4_0:59 1.315635735
66 s_dlclkp_4_0:60 1.315635735
67 s_dlclkp_4_0:61 1.315635735

*RES
1 s_dlclkp_4_0_u0:GCLK s_dlclkp_4_0:1 651.9511308
2 s_dlclkp_4_0:1 s_dlclkp_4_0:2 651.9511308
3 s_dlclkp_4_0:2 s_dlclkp_4_0:3 651.9511308
4 s_dlclkp_4_0:3 s_dlclkp_4_0:4 9.249146
5 s_dlclkp_4_0:4 s_dlclkp_4_0:5 7.128061917
6 s_dlclkp_4_0:5 s_dlclkp_4_0:6 7.128061917
7 s_dlclkp_4_0:6 s_dlclkp_4_0:7 7.128061917
8 s_dlclkp_4_0:7 s_dlclkp_4_0:8 4.5
9 s_dlclkp_4_0:8 s_dlclkp_4_0:9 7.929150296
10 s_dlclkp_4_0:9 s_dlclkp_4_0:10 7.929150296
11 s_dlclkp_4_0:10 s_dlclkp_4_0:11 7.929150296
12 s_dlclkp_4_0:11 s_dlclkp_4_0:12 7.929150296
13 s_dlclkp_4_0:12 s_dlclkp_4_0:13 4.5
14 s_dlclkp_4_0:13 s_dlclkp_4_0:14 7.958321058
15 s_dlclkp_4_0:14 s_dlclkp_4_0:15 7.958321058
16 s_dlclkp_4_0:15 s_dlclkp_4_0:16 7.958321058
17 s_dlclkp_4_0:16 s_dlclkp_4_0:17 7.958321058
18 s_dlclkp_4_0:17 s_dlclkp_4_0:18 4.5
19 s_dlclkp_4_0:18 s_dlclkp_4_0:19 7.482217645
20 s_dlclkp_4_0:19 s_dlclkp_4_0:20 7.482217645
21 s_dlclkp_4_0:20 s_dlclkp_4_0:21 7.482217645
22 s_dlclkp_4_0:7 s_dlclkp_4_0:22 4.5
23 s_dlclkp_4_0:22 s_dlclkp_4_0:23 6.532265178
24 s_dlclkp_4_0:23 s_dlclkp_4_0:24 6.532265178
25 s_dlclkp_4_0:24 s_dlclkp_4_0:25 6.532265178
26 s_dlclkp_4_0:25 s_dlclkp_4_0:26 13.749146
27 s_dlclkp_4_0:26 s_dlclkp_4_0_u1:D 85.73251384
28 s_dlclkp_4_0:12 s_dlclkp_4_0:27 4.5
29 s_dlclkp_4_0:27 s_dlclkp_4_0:28 7.406744312
30 s_dlclkp_4_0:28 s_dlclkp_4_0:29 7.406744312
31 s_dlclkp_4_0:29 s_dlclkp_4_0:30 7.406744312
32 s_dlclkp_4_0:30 s_dlclkp_4_0:31 7.406744312
33 s_dlclkp_4_0:31 s_dlclkp_4_0:32 7.406744312
34 s_dlclkp_4_0:32 s_dlclkp_4_0:33 9.249146
35 s_dlclkp_4_0:33 s_dlclkp_4_0:34 540.5213635
36 s_dlclkp_4_0:34 s_dlclkp_4_0:35 540.5213635
37 s_dlclkp_4_0:35 s_dlclkp_4_0:36 540.5213635
38 s_dlclkp_4_0:36 s_dlclkp_4_0_u2:CLK 540.5213635
39 s_dlclkp_4_0:17 s_dlclkp_4_0:37 4.5
40 s_dlclkp_4_0:37 s_dlclkp_4_0:38 6.445757564
41 s_dlclkp_4_0:38 s_dlclkp_4_0:39 6.445757564
42 s_dlclkp_4_0:39 s_dlclkp_4_0:40 6.445757564
43 s_dlclkp_4_0:40 s_dlclkp_4_0:41 13.749146
44 s_dlclkp_4_0:41 s_dlclkp_4_0_u3:D 77.92743518
45 s_dlclkp_4_0:17 s_dlclkp_4_0:42 4.5
46 s_dlclkp_4_0:42 s_dlclkp_4_0:43 8.79449937
47 s_dlclkp_4_0:43 s_dlclkp_4_0:44 8.79449937
48 s_dlclkp_4_0:44 s_dlclkp_4_0:45 13.749146
49 s_dlclkp_4_0:45 s_dlclkp_4_0_u4:SCD 61.9931421
50 s_dlclkp_4_0:21 s_dlclkp_4_0:46 3.368786
51 s_dlclkp_4_0:46 s_dlclkp_4_0:47 1.499394289
52 s_dlclkp_4_0:47 s_dlclkp_4_0:48 1.499394289
53 s_dlclkp_4_0:48 s_dlclkp_4_0:49 1.499394289
54 s_dlclkp_4_0:49 s_dlclkp_4_0:50 1.499394289
55 s_dlclkp_4_0:50 s_dlclkp_4_0:51 1.499394289
56 s_dlclkp_4_0:51 s_dlclkp_4_0:52 1.499394289
57 s_dlclkp_4_0:52 s_dlclkp_4_0:53 1.499394289
58 s_dlclkp_4_0:53 s_dlclkp_4_0:54 1.499394289
59 s_dlclkp_4_0:54 s_dlclkp_4_0:55 1.499394289
60 s_dlclkp_4_0:55 s_dlclkp_4_0:56 1.499394289
61 s_dlclkp_4_0:56 s_dlclkp_4_0:57 17.117932
62 s_dlclkp_4_0:57 s_dlclkp_4_0:58 629.8200156
63 s_dlclkp_4_0:58 s_dlclkp_4_0:59 629.8200156
64 s_dlclkp_4_0:59 s_dlclkp_4_0:60 629.8200156
65 s_dlclkp_4_0:60 s_dlclkp_4_0:61 629.8200156
66 s_dlclkp_4_0:61 s_dlclkp_4_0_u5:CLK 629.8200156
*END

*D_NET s_dfxbp_2_0 57.42145973

*CONN
*I s_dfxbp_2_0_u0:Q O *D sky130_fd_sc_hd__dfxbp_2
*I s_dfxbp_2_0_u1:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I s_dfxbp_2_0_u2:D I *D sky130_fd_sc_hd__dfxbp_2
*I s_dfxbp_2_0_u3:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I s_dfxbp_2_0_u4:CLK I *D sky130_fd_sc_hd__dlclkp_4
*I s_dfxbp_2_0_u5:DE I *D sky130_fd_sc_hd__edfxtp_1
*I s_dfxbp_2_0_u6:D I *D sky130_fd_sc_hd__dlxtn_2

*CAP
1 s_dfxbp_2_0_u0:Q 0.5566444315
2 s_dfxbp_2_0_u1:CLK 0.6979209969
3 s_dfxbp_2_0_u2:D 0.6323043132
4 s_dfxbp_2_0_u3:SCD 0.5798300227
5 s_dfxbp_2_0_u4:CLK 0.6659836895
6 s_dfxbp_2_0_u5:DE 0.650984136
7 s_dfxbp_2_0_u6:D 0.688226843
8 s_dfxbp_2_0:1 1.113288863
9 s_dfxbp_2_0:2 1.113288863
10 s_dfxbp_2_0:3 0.5566444315
11 s_dfxbp_2_0:4 0.2596312425
12 s_dfxbp_2_0:5 0.2596312425
13 s_dfxbp_2_0:6 0.602048816
14 s_dfxbp_2_0:7 1.204097632
15 s_dfxbp_2_0:8 0.602048816
16 s_dfxbp_2_0:9 0.6979209969
17 s_dfxbp_2_0:10 1.395841994
18 s_dfxbp_2_0:11 1.395841994
19 s_dfxbp_2_0:12 1.395841994
20 s_dfxbp_2_0:13 1.395841994
21 s_dfxbp_2_0:14 1.395841994
22 s_dfxbp_2_0:15 0.5788124953
23 s_dfxbp_2_0:16 1.157624991
24 s_dfxbp_2_0:17 0.5788124953
25 s_dfxbp_2_0:18 0.6323043132
26 s_dfxbp_2_0:19 1.264608626
27 s_dfxbp_2_0:20 1.264608626
28 s_dfxbp_2_0:21 1.264608626
29 s_dfxbp_2_0:22 1.264608626
30 s_dfxbp_2_0:23 0.5555628729
31 s_dfxbp_2_0:24 1.111125746
32 s_dfxbp_2_0:25 0.5555628729
33 s_dfxbp_2_0:26 0.5798300227
34 s_dfxbp_2_0:27 1.159660045
35 s_dfxbp_2_0:28 1.159660045
36 s_dfxbp_2_0:29 1.159660045
37 s_dfxbp_2_0:30 0.3878430007
38 s_dfxbp_2_0:31 0.7756860015
39 s_dfxbp_2_0:32 0.3878430007
40 s_dfxbp_2_0:33 0.6659836895
41 s_dfxbp_2_0:34 1.331967379
42 s_dfxbp_2_0:35 1.331967379
43 s_dfxbp_2_0:36 1.331967379
44 s_dfxbp_2_0:37 1.331967379
45 s_dfxbp_2_0:38 1.331967379
46 s_dfxbp_2_0:39 0.4324680399
47 s_dfxbp_2_0:40 0.4324680399
48 s_dfxbp_2_0:41 0.650984136
49 s_dfxbp_2_0:42 1.301968272
50 s_dfxbp_2_0:43 1.301968272
51 s_dfxbp_2_0:44 1.301968272
52 s_dfxbp_2_0:45 1.301968272
53 s_dfxbp_2_0:46 1.301968272
54 s_dfxbp_2_0:47 1.301968272
55 s_dfxbp_2_0:48 0.4378699779
56 s_dfxbp_2_0:49 0.4378699779
57 s_dfxbp_2_0:50 0.688226843
58 s_dfxbp_2_0:51 1.376453686
59 s_dfxbp_2_0:52 1.376453686
60 s_dfxbp_2_0:53 1.376453686
61 s_dfxbp_2_0:54 1.376453686

*RES
1 s_dfxbp_2_0_u0:Q s_dfxbp_2_0:1 532.9526938
2 s_dfxbp_2_0:1 s_dfxbp_2_0:2 532.9526938
3 s_dfxbp_2_0:2 s_dfxbp_2_0:3 532.9526938
4 s_dfxbp_2_0:3 s_dfxbp_2_0:4 9.249146
5 s_dfxbp_2_0:4 s_dfxbp_2_0:5 2.689772141
6 s_dfxbp_2_0:5 s_dfxbp_2_0:6 4.5
7 s_dfxbp_2_0:6 s_dfxbp_2_0:7 7.891911473
8 s_dfxbp_2_0:7 s_dfxbp_2_0:8 7.891911473
9 s_dfxbp_2_0:8 s_dfxbp_2_0:9 13.749146
10 s_dfxbp_2_0:9 s_dfxbp_2_0:10 668.2162874
11 s_dfxbp_2_0:10 s_dfxbp_2_0:11 668.2162874
12 s_dfxbp_2_0:11 s_dfxbp_2_0:12 668.2162874
13 s_dfxbp_2_0:12 s_dfxbp_2_0:13 668.2162874
14 s_dfxbp_2_0:13 s_dfxbp_2_0:14 668.2162874
15 s_dfxbp_2_0:14 s_dfxbp_2_0_u1:CLK 668.2162874
16 s_dfxbp_2_0:5 s_dfxbp_2_0:15 4.5
17 s_dfxbp_2_0:15 s_dfxbp_2_0:16 7.587319917
18 s_dfxbp_2_0:16 s_dfxbp_2_0:17 7.587319917
19 s_dfxbp_2_0:17 s_dfxbp_2_0:18 13.749146
20 s_dfxbp_2_0:18 s_dfxbp_2_0:19 605.3923617
21 s_dfxbp_2_0:19 s_dfxbp_2_0:20 605.3923617
22 s_dfxbp_2_0:20 s_dfxbp_2_0:21 605.3923617
23 s_dfxbp_2_0:21 s_dfxbp_2_0:22 605.3923617
24 s_dfxbp_2_0:22 s_dfxbp_2_0_u2:D 605.3923617
25 s_dfxbp_2_0:5 s_dfxbp_2_0:23 4.5
26 s_dfxbp_2_0:23 s_dfxbp_2_0:24 7.282553995
27 s_dfxbp_2_0:24 s_dfxbp_2_0:25 7.282553995
28 s_dfxbp_2_0:25 s_dfxbp_2_0:26 13.749146
29 s_dfxbp_2_0:26 s_dfxbp_2_0:27 555.1514667
30 s_dfxbp_2_0:27 s_dfxbp_2_0:28 555.1514667
31 s_dfxbp_2_0:28 s_dfxbp_2_0:29 555.1514667
32 s_dfxbp_2_0:29 s_dfxbp_2_0_u3:SCD 555.1514667
33 s_dfxbp_2_0:5 s_dfxbp_2_0:30 4.5
34 s_dfxbp_2_0:30 s_dfxbp_2_0:31 5.084010707
35 s_dfxbp_2_0:31 s_dfxbp_2_0:32 5.084010707
36 s_dfxbp_2_0:32 s_dfxbp_2_0:33 13.749146
37 s_dfxbp_2_0:33 s_dfxbp_2_0:34 637.6382864
38 s_dfxbp_2_0:34 s_dfxbp_2_0:35 637.6382864
39 s_dfxbp_2_0:35 s_dfxbp_2_0:36 637.6382864
40 s_dfxbp_2_0:36 s_dfxbp_2_0:37 637.6382864
41 s_dfxbp_2_0:37 s_dfxbp_2_0:38 637.6382864
42 s_dfxbp_2_0:38 s_dfxbp_2_0_u4:CLK 637.6382864
43 s_dfxbp_2_0:5 s_dfxbp_2_0:39 4.5
44 s_dfxbp_2_0:39 s_dfxbp_2_0:40 5.668974666
45 s_dfxbp_2_0:40 s_dfxbp_2_0:41 13.749146
46 s_dfxbp_2_0:41 s_dfxbp_2_0:42 623.2771394
47 s_dfxbp_2_0:42 s_dfxbp_2_0:43 623.2771394
48 s_dfxbp_2_0:43 s_dfxbp_2_0:44 623.2771394
49 s_dfxbp_2_0:44 s_dfxbp_2_0:45 623.2771394
50 s_dfxbp_2_0:45 s_dfxbp_2_0:46 623.2771394
51 s_dfxbp_2_0:46 s_dfxbp_2_0:47 623.2771394
52 s_dfxbp_2_0:47 s_dfxbp_2_0_u5:DE 623.2771394
53 s_dfxbp_2_0:5 s_dfxbp_2_0:48 4.5
54 s_dfxbp_2_0:48 s_dfxbp_2_0:49 5.739785562
55 s_dfxbp_2_0:49 s_dfxbp_2_0:50 13.749146
56 s_dfxbp_2_0:50 s_dfxbp_2_0:51 658.9347332
57 s_dfxbp_2_0:51 s_dfxbp_2_0:52 658.9347332
58 s_dfxbp_2_0:52 s_dfxbp_2_0:53 658.9347332
59 s_dfxbp_2_0:53 s_dfxbp_2_0:54 658.9347332
60 s_dfxbp_2_0:54 s_dfxbp_2_0_u6:D 658.9347332
*END
