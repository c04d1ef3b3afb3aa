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

*D_NET s_dfrtp_1_0 20.29680992

*CONN
*I s_dfrtp_1_0_u0:Q O *D sky130_fd_sc_hd__dfrtp_1
*I s_dfrtp_1_0_u1:SCD I *D sky130_fd_sc_hd__sdfxtp_4

*CAP
1 s_dfrtp_1_0_u0:Q 0.6446494135
2 s_dfrtp_1_0_u1:SCD 0.6349448593
3 s_dfrtp_1_0:1 1.289298827
4 s_dfrtp_1_0:2 1.289298827
5 s_dfrtp_1_0:3 0.6446494135
6 s_dfrtp_1_0:4 0.5845478747
7 s_dfrtp_1_0:5 1.169095749
8 s_dfrtp_1_0:6 1.169095749
9 s_dfrtp_1_0:7 0.5845478747
10 s_dfrtp_1_0:8 0.662785985
11 s_dfrtp_1_0:9 1.32557197
12 s_dfrtp_1_0:10 1.32557197
13 s_dfrtp_1_0:11 1.32557197
14 s_dfrtp_1_0:12 0.662785985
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
5 s_dfrtp_1_0:4 s_dfrtp_1_0:5 6.055899026
6 s_dfrtp_1_0:5 s_dfrtp_1_0:6 6.055899026
7 s_dfrtp_1_0:6 s_dfrtp_1_0:7 6.055899026
8 s_dfrtp_1_0:7 s_dfrtp_1_0:8 4.5
9 s_dfrtp_1_0:8 s_dfrtp_1_0:9 8.688080069
10 s_dfrtp_1_0:9 s_dfrtp_1_0:10 8.688080069
11 s_dfrtp_1_0:10 s_dfrtp_1_0:11 8.688080069
12 s_dfrtp_1_0:11 s_dfrtp_1_0:12 8.688080069
13 s_dfrtp_1_0:12 s_dfrtp_1_0:13 13.749146
14 s_dfrtp_1_0:13 s_dfrtp_1_0:14 607.9205217
15 s_dfrtp_1_0:14 s_dfrtp_1_0:15 607.9205217
16 s_dfrtp_1_0:15 s_dfrtp_1_0:16 607.9205217
17 s_dfrtp_1_0:16 s_dfrtp_1_0:17 607.9205217
18 s_dfrtp_1_0:17 s_dfrtp_1_0:18 607.9205217
19 s_dfrtp_1_0:18 s_dfrtp_1_0_u1:SCD 607.9205217
*END

*D_NET s_sdfxtp_4_0 63.35020374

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
7 s_sdfxtp_4_0:4 1.00595024
8 s_sdfxtp_4_0:5 2.01190048
9 s_sdfxtp_4_0:6 2.01190048
10 s_sdfxtp_4_0:7 2.01190048
11 s_sdfxtp_4_0:8 2.01190048
12 s_sdfxtp_4_0:9 2.01190048
13 s_sdfxtp_4_0:10 2.01190048
14 s_sdfxtp_4_0:11 2.01190048
15 s_sdfxtp_4_0:12 2.01190048
16 s_sdfxtp_4_0:13 2.01190048
17 s_sdfxtp_4_0:14 1.00595024
18 s_sdfxtp_4_0:15 0.6304592469
19 s_sdfxtp_4_0:16 1.260918494
20 s_sdfxtp_4_0:17 1.260918494
21 s_sdfxtp_4_0:18 1.260918494
22 s_sdfxtp_4_0:19 1.260918494
23 s_sdfxtp_4_0:20 1.260918494
24 s_sdfxtp_4_0:21 1.260918494
25 s_sdfxtp_4_0:22 1.260918494
26 s_sdfxtp_4_0:23 1.260918494
27 s_sdfxtp_4_0:24 0.6304592469
28 s_sdfxtp_4_0:25 0.7163771879
29 s_sdfxtp_4_0:26 1.432754376
30 s_sdfxtp_4_0:27 1.432754376
31 s_sdfxtp_4_0:28 0.7205009999
32 s_sdfxtp_4_0:29 1.441002
33 s_sdfxtp_4_0:30 1.441002
34 s_sdfxtp_4_0:31 1.441002
35 s_sdfxtp_4_0:32 1.441002
36 s_sdfxtp_4_0:33 1.441002
37 s_sdfxtp_4_0:34 1.441002
38 s_sdfxtp_4_0:35 1.441002
39 s_sdfxtp_4_0:36 1.441002
40 s_sdfxtp_4_0:37 1.441002
41 s_sdfxtp_4_0:38 1.441002
42 s_sdfxtp_4_0:39 0.7205009999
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
5 s_sdfxtp_4_0:4 s_sdfxtp_4_0:5 1.466607145
6 s_sdfxtp_4_0:5 s_sdfxtp_4_0:6 1.466607145
7 s_sdfxtp_4_0:6 s_sdfxtp_4_0:7 1.466607145
8 s_sdfxtp_4_0:7 s_sdfxtp_4_0:8 1.466607145
9 s_sdfxtp_4_0:8 s_sdfxtp_4_0:9 1.466607145
10 s_sdfxtp_4_0:9 s_sdfxtp_4_0:10 1.466607145
11 s_sdfxtp_4_0:10 s_sdfxtp_4_0:11 1.466607145
12 s_sdfxtp_4_0:11 s_sdfxtp_4_0:12 1.466607145
13 s_sdfxtp_4_0:12 s_sdfxtp_4_0:13 1.466607145
14 s_sdfxtp_4_0:13 s_sdfxtp_4_0:14 1.466607145
15 s_sdfxtp_4_0:14 s_sdfxtp_4_0:15 3.368786
16 s_sdfxtp_4_0:15 s_sdfxtp_4_0:16 8.264327462
17 s_sdfxtp_4_0:16 s_sdfxtp_4_0:17 8.264327462
18 s_sdfxtp_4_0:17 s_sdfxtp_4_0:18 8.264327462
19 s_sdfxtp_4_0:18 s_sdfxtp_4_0:19 8.264327462
20 s_sdfxtp_4_0:19 s_sdfxtp_4_0:20 8.264327462
21 s_sdfxtp_4_0:20 s_sdfxtp_4_0:21 8.264327462
22 s_sdfxtp_4_0:21 s_sdfxtp_4_0:22 8.264327462
23 s_sdfxtp_4_0:22 s_sdfxtp_4_0:23 8.264327462
24 s_sdfxtp_4_0:23 s_sdfxtp_4_0:24 8.264327462
25 s_sdfxtp_4_0:24 s_sdfxtp_4_0:25 13.749146
26 s_sdfxtp_4_0:25 s_sdfxtp_4_0:26 685.8869513
27 s_sdfxtp_4_0:26 s_sdfxtp_4_0:27 685.8869513
28 s_sdfxtp_4_0:27 s_sdfxtp_4_0_u1:CLK 685.8869513
29 s_sdfxtp_4_0:14 s_sdfxtp_4_0:28 0.376635
30 s_sdfxtp_4_0:28 s_sdfxtp_4_0:29 1.524391158
31 s_sdfxtp_4_0:29 s_sdfxtp_4_0:30 1.524391158
32 s_sdfxtp_4_0:30 s_sdfxtp_4_0:31 1.524391158
33 s_sdfxtp_4_0:31 s_sdfxtp_4_0:32 1.524391158
34 s_sdfxtp_4_0:32 s_sdfxtp_4_0:33 1.524391158
35 s_sdfxtp_4_0:33 s_sdfxtp_4_0:34 1.524391158
36 s_sdfxtp_4_0:34 s_sdfxtp_4_0:35 1.524391158
37 s_sdfxtp_4_0:35 s_sdfxtp_4_0:36 1.524391158
38 s_sdfxtp_4_0:36 s_sdfxtp_4_0:37 1.524391158
39 s_sdfxtp_4_0:37 s_sdfxtp_4_0:38 1.524391158
40 s_sdfxtp_4_0:38 s_sdfxtp_4_0:39 1.524391158
41 s_sdfxtp_4_0:39 s_sdfxtp_4_0:40 17.494567
42 s_sdfxtp_4_0:40 s_sdfxtp_4_0:41 632.9679876
43 s_sdfxtp_4_0:41 s_sdfxtp_4_0:42 632.9679876
44 s_sdfxtp_4_0:42 s_sdfxtp_4_0:43 632.9679876
45 s_sdfxtp_4_0:43 s_sdfxtp_4_0:44 632.9679876
46 s_sdfxtp_4_0:44 s_sdfxtp_4_0:45 632.9679876
47 s_sdfxtp_4_0:45 s_sdfxtp_4_0_u2:DE 632.9679876
*END

*D_NET s_edfxtp_1_0 27.7087956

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
8 s_edfxtp_1_0:4 0.453790719
9 s_edfxtp_1_0:5 0.9075814379
10 s_edfxtp_1_0:6 0.453790719
11 s_edfxtp_1_0:7 0.5735513457
12 s_edfxtp_1_0:8 1.147102691
13 s_edfxtp_1_0:9 0.5735513457
14 s_edfxtp_1_0:10 0.7299759281
15 s_edfxtp_1_0:11 1.459951856
16 s_edfxtp_1_0:12 1.459951856
17 s_edfxtp_1_0:13 1.459951856
18 s_edfxtp_1_0:14 0.3711472777
19 s_edfxtp_1_0:15 0.7422945555
20 s_edfxtp_1_0:16 0.3711472777
21 s_edfxtp_1_0:17 0.7406706931
22 s_edfxtp_1_0:18 1.481341386
23 s_edfxtp_1_0:19 1.481341386
24 s_edfxtp_1_0:20 1.481341386
25 s_edfxtp_1_0:21 0.670126767
26 s_edfxtp_1_0:22 0.670126767
27 s_edfxtp_1_0:23 0.6324932387
28 s_edfxtp_1_0:24 1.264986477
29 s_edfxtp_1_0:25 1.264986477
30 s_edfxtp_1_0:26 1.264986477

*RES
1 s_edfxtp_1_0_u0:Q s_edfxtp_1_0:1 630.2283013
2 s_edfxtp_1_0:1 s_edfxtp_1_0:2 630.2283013
3 s_edfxtp_1_0:2 s_edfxtp_1_0:3 630.2283013
4 s_edfxtp_1_0:3 s_edfxtp_1_0:4 9.249146
5 s_edfxtp_1_0:4 s_edfxtp_1_0:5 4.701258686
6 s_edfxtp_1_0:5 s_edfxtp_1_0:6 4.701258686
7 s_edfxtp_1_0:6 s_edfxtp_1_0:7 4.5
8 s_edfxtp_1_0:7 s_edfxtp_1_0:8 7.518354534
9 s_edfxtp_1_0:8 s_edfxtp_1_0:9 7.518354534
10 s_edfxtp_1_0:9 s_edfxtp_1_0:10 13.749146
11 s_edfxtp_1_0:10 s_edfxtp_1_0:11 698.906906
12 s_edfxtp_1_0:11 s_edfxtp_1_0:12 698.906906
13 s_edfxtp_1_0:12 s_edfxtp_1_0:13 698.906906
14 s_edfxtp_1_0:13 s_edfxtp_1_0_u1:DE 698.906906
15 s_edfxtp_1_0:6 s_edfxtp_1_0:14 4.5
16 s_edfxtp_1_0:14 s_edfxtp_1_0:15 4.865156083
17 s_edfxtp_1_0:15 s_edfxtp_1_0:16 4.865156083
18 s_edfxtp_1_0:16 s_edfxtp_1_0:17 13.749146
19 s_edfxtp_1_0:17 s_edfxtp_1_0:18 709.1464835
20 s_edfxtp_1_0:18 s_edfxtp_1_0:19 709.1464835
21 s_edfxtp_1_0:19 s_edfxtp_1_0:20 709.1464835
22 s_edfxtp_1_0:20 s_edfxtp_1_0_u2:D 709.1464835
23 s_edfxtp_1_0:6 s_edfxtp_1_0:21 4.5
24 s_edfxtp_1_0:21 s_edfxtp_1_0:22 8.784306155
25 s_edfxtp_1_0:22 s_edfxtp_1_0:23 13.749146
26 s_edfxtp_1_0:23 s_edfxtp_1_0:24 605.5732463
27 s_edfxtp_1_0:24 s_edfxtp_1_0:25 605.5732463
28 s_edfxtp_1_0:25 s_edfxtp_1_0:26 605.5732463
29 s_edfxtp_1_0:26 s_edfxtp_1_0_u3:D 605.5732463
*END

*D_NET s_dlxtn_2_0 40.61134358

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
10 s_dlxtn_2_0:5 0.4322666947
11 s_dlxtn_2_0:6 0.8645333893
12 s_dlxtn_2_0:7 0.4322666947
13 s_dlxtn_2_0:8 0.4746365607
14 s_dlxtn_2_0:9 0.9492731215
15 s_dlxtn_2_0:10 0.9492731215
16 s_dlxtn_2_0:11 0.4746365607
17 s_dlxtn_2_0:12 0.6332439619
18 s_dlxtn_2_0:13 1.266487924
19 s_dlxtn_2_0:14 1.266487924
20 s_dlxtn_2_0:15 1.266487924
21 s_dlxtn_2_0:16 1.266487924
22 s_dlxtn_2_0:17 0.6482030973
23 s_dlxtn_2_0:18 0.6482030973
24 s_dlxtn_2_0:19 0.6319854441
25 s_dlxtn_2_0:20 1.263970888
26 s_dlxtn_2_0:21 1.263970888
27 s_dlxtn_2_0:22 1.263970888
28 s_dlxtn_2_0:23 1.263970888
29 s_dlxtn_2_0:24 1.263970888
30 s_dlxtn_2_0:25 0.6372369131
31 s_dlxtn_2_0:26 1.274473826
32 s_dlxtn_2_0:27 0.6372369131
33 s_dlxtn_2_0:28 0.7428497467
34 s_dlxtn_2_0:29 1.485699493
35 s_dlxtn_2_0:30 1.485699493
36 s_dlxtn_2_0:31 0.5275175603
37 s_dlxtn_2_0:32 1.055035121
38 s_dlxtn_2_0:33 1.055035121
39 s_dlxtn_2_0:34 0.5275175603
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
6 s_dlxtn_2_0:5 s_dlxtn_2_0:6 4.478270418
7 s_dlxtn_2_0:6 s_dlxtn_2_0:7 4.478270418
8 s_dlxtn_2_0:7 s_dlxtn_2_0:8 4.5
9 s_dlxtn_2_0:8 s_dlxtn_2_0:9 6.221737539
10 s_dlxtn_2_0:9 s_dlxtn_2_0:10 6.221737539
11 s_dlxtn_2_0:10 s_dlxtn_2_0:11 6.221737539
12 s_dlxtn_2_0:11 s_dlxtn_2_0:12 13.749146
13 s_dlxtn_2_0:12 s_dlxtn_2_0:13 606.2920174
14 s_dlxtn_2_0:13 s_dlxtn_2_0:14 606.2920174
15 s_dlxtn_2_0:14 s_dlxtn_2_0:15 606.2920174
16 s_dlxtn_2_0:15 s_dlxtn_2_0:16 606.2920174
17 s_dlxtn_2_0:16 s_dlxtn_2_0_u1:D 606.2920174
18 s_dlxtn_2_0:7 s_dlxtn_2_0:17 4.5
19 s_dlxtn_2_0:17 s_dlxtn_2_0:18 8.496921386
20 s_dlxtn_2_0:18 s_dlxtn_2_0:19 13.749146
21 s_dlxtn_2_0:19 s_dlxtn_2_0:20 605.0870642
22 s_dlxtn_2_0:20 s_dlxtn_2_0:21 605.0870642
23 s_dlxtn_2_0:21 s_dlxtn_2_0:22 605.0870642
24 s_dlxtn_2_0:22 s_dlxtn_2_0:23 605.0870642
25 s_dlxtn_2_0:23 s_dlxtn_2_0:24 605.0870642
26 s_dlxtn_2_0:24 s_dlxtn_2_0_u2:D 605.0870642
27 s_dlxtn_2_0:7 s_dlxtn_2_0:25 4.5
28 s_dlxtn_2_0:25 s_dlxtn_2_0:26 8.353171988
29 s_dlxtn_2_0:26 s_dlxtn_2_0:27 8.353171988
30 s_dlxtn_2_0:27 s_dlxtn_2_0:28 13.749146
31 s_dlxtn_2_0:28 s_dlxtn_2_0:29 711.2327928
32 s_dlxtn_2_0:29 s_dlxtn_2_0:30 711.2327928
33 s_dlxtn_2_0:30 s_dlxtn_2_0_u3:CLK 711.2327928
34 s_dlxtn_2_0:7 s_dlxtn_2_0:31 4.5
35 s_dlxtn_2_0:31 s_dlxtn_2_0:32 6.914924131
36 s_dlxtn_2_0:32 s_dlxtn_2_0:33 6.914924131
37 s_dlxtn_2_0:33 s_dlxtn_2_0:34 6.914924131
38 s_dlxtn_2_0:34 s_dlxtn_2_0:35 13.749146
39 s_dlxtn_2_0:35 s_dlxtn_2_0:36 566.515502
40 s_dlxtn_2_0:36 s_dlxtn_2_0:37 566.515502
41 s_dlxtn_2_0:37 s_dlxtn_2_0:38 566.515502
42 s_dlxtn_2_0:38 s_dlxtn_2_0_u4:D 566.515502
*END

*D_NET s_dlclkp_4_0 70.53119745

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
10 s_dlclkp_4_0:4 0.6880388298
11 s_dlclkp_4_0:5 1.37607766
12 s_dlclkp_4_0:6 1.37607766
13 s_dlclkp_4_0:7 0.6880388298
14 s_dlclkp_4_0:8 0.6048896815
15 s_dlclkp_4_0:9 1.209779363
16 s_dlclkp_4_0:10 1.209779363
17 s_dlclkp_4_0:11 1.209779363
18 s_dlclkp_4_0:12 0.6048896815
19 s_dlclkp_4_0:13 0.7681799024
20 s_dlclkp_4_0:14 1.536359805
21 s_dlclkp_4_0:15 1.536359805
22 s_dlclkp_4_0:16 1.536359805
23 s_dlclkp_4_0:17 0.7681799024
24 s_dlclkp_4_0:18 0.5707946096
25 s_dlclkp_4_0:19 1.141589219
26 s_dlclkp_4_0:20 1.141589219
27 s_dlclkp_4_0:21 0.5707946096
28 s_dlclkp_4_0:22 0.4983257544
29 s_dlclkp_4_0:23 0.9966515088
30 s_dlclkp_4_0:24 0.9966515088
31 s_dlclkp_4_0:25 0.4983257544
32 s_dlclkp_4_0:26 0.08954364427
33 s_dlclkp_4_0:27 0.7149387517
34 s_dlclkp_4_0:28 1.429877503
35 s_dlclkp_4_0:29 1.429877503
36 s_dlclkp_4_0:30 1.429877503
37 s_dlclkp_4_0:31 1.429877503
38 s_dlclkp_4_0:32 0.7149387517
39 s_dlclkp_4_0:33 0.5645495568
40 s_dlclkp_4_0:34 1.129099114
41 s_dlclkp_4_0:35 1.129099114
42 s_dlclkp_4_0:36 1.129099114
43 s_dlclkp_4_0:37 0.4917263634
44 s_dlclkp_4_0:38 0.9834527267
45 s_dlclkp_4_0:39 0.9834527267
46 s_dlclkp_4_0:40 0.4917263634
47 s_dlclkp_4_0:41 0.08139160071
48 s_dlclkp_4_0:42 0.6709044128
49 s_dlclkp_4_0:43 1.341808826
50 s_dlclkp_4_0:44 0.6709044128
51 s_dlclkp_4_0:45 0.06474896879
52 s_dlclkp_4_0:46 1.028439098
53 s_dlclkp_4_0:47 2.056878195
54 s_dlclkp_4_0:48 2.056878195
55 s_dlclkp_4_0:49 2.056878195
56 s_dlclkp_4_0:50 2.056878195
57 s_dlclkp_4_0:51 2.056878195
58 s_dlclkp_4_0:52 2.056878195
59 s_dlclkp_4_0:53 2.056878195
60 s_dlclkp_4_0:54 2.056878195
61 s_dlclkp_4_0:55 2.056878195
62 s_dlclkp_4_0:56 1.028439098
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
5 s_dlclkp_4_0:4 s_dlclkp_4_0:5 7.128062319
6 s_dlclkp_4_0:5 s_dlclkp_4_0:6 7.128062319
7 s_dlclkp_4_0:6 s_dlclkp_4_0:7 7.128062319
8 s_dlclkp_4_0:7 s_dlclkp_4_0:8 4.5
9 s_dlclkp_4_0:8 s_dlclkp_4_0:9 7.929150743
10 s_dlclkp_4_0:9 s_dlclkp_4_0:10 7.929150743
11 s_dlclkp_4_0:10 s_dlclkp_4_0:11 7.929150743
12 s_dlclkp_4_0:11 s_dlclkp_4_0:12 7.929150743
13 s_dlclkp_4_0:12 s_dlclkp_4_0:13 4.5
14 s_dlclkp_4_0:13 s_dlclkp_4_0:14 7.958321507
15 s_dlclkp_4_0:14 s_dlclkp_4_0:15 7.958321507
16 s_dlclkp_4_0:15 s_dlclkp_4_0:16 7.958321507
17 s_dlclkp_4_0:16 s_dlclkp_4_0:17 7.958321507
18 s_dlclkp_4_0:17 s_dlclkp_4_0:18 4.5
19 s_dlclkp_4_0:18 s_dlclkp_4_0:19 7.482218067
20 s_dlclkp_4_0:19 s_dlclkp_4_0:20 7.482218067
21 s_dlclkp_4_0:20 s_dlclkp_4_0:21 7.482218067
22 s_dlclkp_4_0:7 s_dlclkp_4_0:22 4.5
23 s_dlclkp_4_0:22 s_dlclkp_4_0:23 6.532265547
24 s_dlclkp_4_0:23 s_dlclkp_4_0:24 6.532265547
25 s_dlclkp_4_0:24 s_dlclkp_4_0:25 6.532265547
26 s_dlclkp_4_0:25 s_dlclkp_4_0:26 13.749146
27 s_dlclkp_4_0:26 s_dlclkp_4_0_u1:D 85.73251384
28 s_dlclkp_4_0:12 s_dlclkp_4_0:27 4.5
29 s_dlclkp_4_0:27 s_dlclkp_4_0:28 7.40674473
30 s_dlclkp_4_0:28 s_dlclkp_4_0:29 7.40674473
31 s_dlclkp_4_0:29 s_dlclkp_4_0:30 7.40674473
32 s_dlclkp_4_0:30 s_dlclkp_4_0:31 7.40674473
33 s_dlclkp_4_0:31 s_dlclkp_4_0:32 7.40674473
34 s_dlclkp_4_0:32 s_dlclkp_4_0:33 9.249146
35 s_dlclkp_4_0:33 s_dlclkp_4_0:34 540.5213635
36 s_dlclkp_4_0:34 s_dlclkp_4_0:35 540.5213635
37 s_dlclkp_4_0:35 s_dlclkp_4_0:36 540.5213635
38 s_dlclkp_4_0:36 s_dlclkp_4_0_u2:CLK 540.5213635
39 s_dlclkp_4_0:17 s_dlclkp_4_0:37 4.5
40 s_dlclkp_4_0:37 s_dlclkp_4_0:38 6.445757927
41 s_dlclkp_4_0:38 s_dlclkp_4_0:39 6.445757927
42 s_dlclkp_4_0:39 s_dlclkp_4_0:40 6.445757927
43 s_dlclkp_4_0:40 s_dlclkp_4_0:41 13.749146
44 s_dlclkp_4_0:41 s_dlclkp_4_0_u3:D 77.92743518
45 s_dlclkp_4_0:17 s_dlclkp_4_0:42 4.5
46 s_dlclkp_4_0:42 s_dlclkp_4_0:43 8.794499866
47 s_dlclkp_4_0:43 s_dlclkp_4_0:44 8.794499866
48 s_dlclkp_4_0:44 s_dlclkp_4_0:45 13.749146
49 s_dlclkp_4_0:45 s_dlclkp_4_0_u4:SCD 61.9931421
50 s_dlclkp_4_0:21 s_dlclkp_4_0:46 3.368786
51 s_dlclkp_4_0:46 s_dlclkp_4_0:47 1.499394373
52 s_dlclkp_4_0:47 s_dlclkp_4_0:48 1.499394373
53 s_dlclkp_4_0:48 s_dlclkp_4_0:49 1.499394373
54 s_dlclkp_4_0:49 s_dlclkp_4_0:50 1.499394373
55 s_dlclkp_4_0:50 s_dlclkp_4_0:51 1.499394373
56 s_dlclkp_4_0:51 s_dlclkp_4_0:52 1.499394373
57 s_dlclkp_4_0:52 s_dlclkp_4_0:53 1.499394373
58 s_dlclkp_4_0:53 s_dlclkp_4_0:54 1.499394373
59 s_dlclkp_4_0:54 s_dlclkp_4_0:55 1.499394373
60 s_dlclkp_4_0:55 s_dlclkp_4_0:56 1.499394373
61 s_dlclkp_4_0:56 s_dlclkp_4_0:57 17.117932
62 s_dlclkp_4_0:57 s_dlclkp_4_0:58 629.8200156
63 s_dlclkp_4_0:58 s_dlclkp_4_0:59 629.8200156
64 s_dlclkp_4_0:59 s_dlclkp_4_0:60 629.8200156
65 s_dlclkp_4_0:60 s_dlclkp_4_0:61 629.8200156
66 s_dlclkp_4_0:61 s_dlclkp_4_0_u5:CLK 629.8200156
*END

*D_NET s_dfxbp_2_0 57.42146454

*CONN
*I s_dfxbp_2_0_u0:Q O *D sky130_fd_sc_hd__dfxbp_2
*I s_dfxbp_2_0_u1:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I s_dfxbp_2_0_u2:D I *D sky130_fd_sc_hd__dfxbp_2
*I s_dfxbp_2_0_u3:SCD I *D sky130_fd_sc_hd__sdfxtp_4
*I s_dfxbp_2_0_u4:CLK I *D sky130_fd_sc_hd__dlclkp_4
*I s_dfxbp_2_0_u5:DE I *D sky130_fd_sc_hd__edfxtp_1
*I s_dfxbp_2_0_u6:D I *D sky130_fd_sc_hd__dlxtn_2

*CAP
1 s_dfxbp_2_0_u0:Q 0.5566444693
2 s_dfxbp_2_0_u1:CLK 0.6979210444
3 s_dfxbp_2_0_u2:D 0.6323043562
4 s_dfxbp_2_0_u3:SCD 0.5798300622
5 s_dfxbp_2_0_u4:CLK 0.6659837349
6 s_dfxbp_2_0_u5:DE 0.6509841803
7 s_dfxbp_2_0_u6:D 0.6882268898
8 s_dfxbp_2_0:1 1.113288939
9 s_dfxbp_2_0:2 1.113288939
10 s_dfxbp_2_0:3 0.5566444693
11 s_dfxbp_2_0:4 0.2596312819
12 s_dfxbp_2_0:5 0.2596312819
13 s_dfxbp_2_0:6 0.6020489074
14 s_dfxbp_2_0:7 1.204097815
15 s_dfxbp_2_0:8 0.6020489074
16 s_dfxbp_2_0:9 0.6979210444
17 s_dfxbp_2_0:10 1.395842089
18 s_dfxbp_2_0:11 1.395842089
19 s_dfxbp_2_0:12 1.395842089
20 s_dfxbp_2_0:13 1.395842089
21 s_dfxbp_2_0:14 1.395842089
22 s_dfxbp_2_0:15 0.5788125832
23 s_dfxbp_2_0:16 1.157625166
24 s_dfxbp_2_0:17 0.5788125832
25 s_dfxbp_2_0:18 0.6323043562
26 s_dfxbp_2_0:19 1.264608712
27 s_dfxbp_2_0:20 1.264608712
28 s_dfxbp_2_0:21 1.264608712
29 s_dfxbp_2_0:22 1.264608712
30 s_dfxbp_2_0:23 0.5555629572
31 s_dfxbp_2_0:24 1.111125914
32 s_dfxbp_2_0:25 0.5555629572
33 s_dfxbp_2_0:26 0.5798300622
34 s_dfxbp_2_0:27 1.159660124
35 s_dfxbp_2_0:28 1.159660124
36 s_dfxbp_2_0:29 1.159660124
37 s_dfxbp_2_0:30 0.3878430596
38 s_dfxbp_2_0:31 0.7756861192
39 s_dfxbp_2_0:32 0.3878430596
40 s_dfxbp_2_0:33 0.6659837349
41 s_dfxbp_2_0:34 1.33196747
42 s_dfxbp_2_0:35 1.33196747
43 s_dfxbp_2_0:36 1.33196747
44 s_dfxbp_2_0:37 1.33196747
45 s_dfxbp_2_0:38 1.33196747
46 s_dfxbp_2_0:39 0.4324681056
47 s_dfxbp_2_0:40 0.4324681056
48 s_dfxbp_2_0:41 0.6509841803
49 s_dfxbp_2_0:42 1.301968361
50 s_dfxbp_2_0:43 1.301968361
51 s_dfxbp_2_0:44 1.301968361
52 s_dfxbp_2_0:45 1.301968361
53 s_dfxbp_2_0:46 1.301968361
54 s_dfxbp_2_0:47 1.301968361
55 s_dfxbp_2_0:48 0.4378700443
56 s_dfxbp_2_0:49 0.4378700443
57 s_dfxbp_2_0:50 0.6882268898
58 s_dfxbp_2_0:51 1.37645378
59 s_dfxbp_2_0:52 1.37645378
60 s_dfxbp_2_0:53 1.37645378
61 s_dfxbp_2_0:54 1.37645378

*RES
1 s_dfxbp_2_0_u0:Q s_dfxbp_2_0:1 532.9527301
2 s_dfxbp_2_0:1 s_dfxbp_2_0:2 532.9527301
3 s_dfxbp_2_0:2 s_dfxbp_2_0:3 532.9527301
4 s_dfxbp_2_0:3 s_dfxbp_2_0:4 9.249146
5 s_dfxbp_2_0:4 s_dfxbp_2_0:5 2.68977255
6 s_dfxbp_2_0:5 s_dfxbp_2_0:6 4.5
7 s_dfxbp_2_0:6 s_dfxbp_2_0:7 7.891912671
8 s_dfxbp_2_0:7 s_dfxbp_2_0:8 7.891912671
9 s_dfxbp_2_0:8 s_dfxbp_2_0:9 13.749146
10 s_dfxbp_2_0:9 s_dfxbp_2_0:10 668.2163329
11 s_dfxbp_2_0:10 s_dfxbp_2_0:11 668.2163329
12 s_dfxbp_2_0:11 s_dfxbp_2_0:12 668.2163329
13 s_dfxbp_2_0:12 s_dfxbp_2_0:13 668.2163329
14 s_dfxbp_2_0:13 s_dfxbp_2_0:14 668.2163329
15 s_dfxbp_2_0:14 s_dfxbp_2_0_u1:CLK 668.2163329
16 s_dfxbp_2_0:5 s_dfxbp_2_0:15 4.5
17 s_dfxbp_2_0:15 s_dfxbp_2_0:16 7.587321068
18 s_dfxbp_2_0:16 s_dfxbp_2_0:17 7.587321068
19 s_dfxbp_2_0:17 s_dfxbp_2_0:18 13.749146
20 s_dfxbp_2_0:18 s_dfxbp_2_0:19 605.3924029
21 s_dfxbp_2_0:19 s_dfxbp_2_0:20 605.3924029
22 s_dfxbp_2_0:20 s_dfxbp_2_0:21 605.3924029
23 s_dfxbp_2_0:21 s_dfxbp_2_0:22 605.3924029
24 s_dfxbp_2_0:22 s_dfxbp_2_0_u2:D 605.3924029
25 s_dfxbp_2_0:5 s_dfxbp_2_0:23 4.5
26 s_dfxbp_2_0:23 s_dfxbp_2_0:24 7.282555101
27 s_dfxbp_2_0:24 s_dfxbp_2_0:25 7.282555101
28 s_dfxbp_2_0:25 s_dfxbp_2_0:26 13.749146
29 s_dfxbp_2_0:26 s_dfxbp_2_0:27 555.1515045
30 s_dfxbp_2_0:27 s_dfxbp_2_0:28 555.1515045
31 s_dfxbp_2_0:28 s_dfxbp_2_0:29 555.1515045
32 s_dfxbp_2_0:29 s_dfxbp_2_0_u3:SCD 555.1515045
33 s_dfxbp_2_0:5 s_dfxbp_2_0:30 4.5
34 s_dfxbp_2_0:30 s_dfxbp_2_0:31 5.084011479
35 s_dfxbp_2_0:31 s_dfxbp_2_0:32 5.084011479
36 s_dfxbp_2_0:32 s_dfxbp_2_0:33 13.749146
37 s_dfxbp_2_0:33 s_dfxbp_2_0:34 637.6383297
38 s_dfxbp_2_0:34 s_dfxbp_2_0:35 637.6383297
39 s_dfxbp_2_0:35 s_dfxbp_2_0:36 637.6383297
40 s_dfxbp_2_0:36 s_dfxbp_2_0:37 637.6383297
41 s_dfxbp_2_0:37 s_dfxbp_2_0:38 637.6383297
42 s_dfxbp_2_0:38 s_dfxbp_2_0_u4:CLK 637.6383297
43 s_dfxbp_2_0:5 s_dfxbp_2_0:39 4.5
44 s_dfxbp_2_0:39 s_dfxbp_2_0:40 5.668975527
45 s_dfxbp_2_0:40 s_dfxbp_2_0:41 13.749146
46 s_dfxbp_2_0:41 s_dfxbp_2_0:42 623.2771819
47 s_dfxbp_2_0:42 s_dfxbp_2_0:43 623.2771819
48 s_dfxbp_2_0:43 s_dfxbp_2_0:44 623.2771819
49 s_dfxbp_2_0:44 s_dfxbp_2_0:45 623.2771819
50 s_dfxbp_2_0:45 s_dfxbp_2_0:46 623.2771819
51 s_dfxbp_2_0:46 s_dfxbp_2_0:47 623.2771819
52 s_dfxbp_2_0:47 s_dfxbp_2_0_u5:DE 623.2771819
53 s_dfxbp_2_0:5 s_dfxbp_2_0:48 4.5
54 s_dfxbp_2_0:48 s_dfxbp_2_0:49 5.739786433
55 s_dfxbp_2_0:49 s_dfxbp_2_0:50 13.749146
56 s_dfxbp_2_0:50 s_dfxbp_2_0:51 658.934778
57 s_dfxbp_2_0:51 s_dfxbp_2_0:52 658.934778
58 s_dfxbp_2_0:52 s_dfxbp_2_0:53 658.934778
59 s_dfxbp_2_0:53 s_dfxbp_2_0:54 658.934778
60 s_dfxbp_2_0:54 s_dfxbp_2_0_u6:D 658.934778
*END
