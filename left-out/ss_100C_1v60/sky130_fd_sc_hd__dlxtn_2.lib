/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__dlxtn_2 --corner ss_100C_1v60 on 8 workers at commit e87cad18d24a; inputs sha256 7a265d8c4a7eca250cf4d47ba2bd85177331fcfc0590fcb97cc0504255234c7b (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ss (the files that define sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8), ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__ss_100C_1v60.lib, area from the kit's LEF. */
library ("gipicap_ss_100C_1v60_sky130_fd_sc_hd__dlxtn_2") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ss_100C_1v60";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.6);
  voltage_map ("VPWR", 1.6);
  lu_table_template ("delay_GATE_N_Q_falling_edge") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
    index_2 ("0.0005000000, 0.0009082621, 0.0016498800, 0.0029970502, 0.0054442200, 0.0098895518, 0.0179646000, 0.0326331935, 0.0592791000, 0.1076819712, 0.1956070000, 0.3553250729, 0.6454570000");
  }
  lu_table_template ("delay_D_Q_combinational") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
    index_2 ("0.0005000000, 0.0009082621, 0.0016498800, 0.0029970502, 0.0054442200, 0.0098895518, 0.0179646000, 0.0326331935, 0.0592791000, 0.1076819712, 0.1956070000, 0.3553250729, 0.6454570000");
  }
  cell ("sky130_fd_sc_hd__dlxtn_2") {
    area : 16.2656000000;
    latch ("IQ", "IQ_N") {
      data_in : "D";
      enable : "!GATE_N";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0012873200;
      rise_capacitance : 0.0012873100;
      fall_capacitance : 0.0012873300;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE_N") {
      direction : "input";
      clock : "true";
      capacitance : 0.0012873350;
      rise_capacitance : 0.0012873400;
      fall_capacitance : 0.0012873300;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.2077138401;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE_N";
        timing_sense : "non_unate";
        timing_type : "falling_edge";
        cell_rise ("delay_GATE_N_Q_falling_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009082621, 0.0016498800, 0.0029970502, 0.0054442200, 0.0098895518, 0.0179646000, 0.0326331935, 0.0592791000, 0.1076819712, 0.1956070000, 0.3553250729, 0.6454570000");
          values ("0.3866310000, 0.3901420000, 0.3958360000, 0.4048970000, 0.4194770000, 0.4437660000, 0.4861980000, 0.5618870000, 0.6983780000, 0.9452780000, 1.3930200000, 2.2059800000, 3.6830400000", \
            "0.3942770000, 0.3977890000, 0.4034600000, 0.4125640000, 0.4271580000, 0.4514700000, 0.4938170000, 0.5695630000, 0.7060490000, 0.9528020000, 1.4007400000, 2.2137700000, 3.6907400000", \
            "0.4181220000, 0.4215900000, 0.4273260000, 0.4363530000, 0.4510070000, 0.4752750000, 0.5176920000, 0.5933720000, 0.7298210000, 0.9768610000, 1.4243400000, 2.2373900000, 3.7146200000", \
            "0.4846630000, 0.4881580000, 0.4939340000, 0.5029760000, 0.5175820000, 0.5419170000, 0.5842740000, 0.6600260000, 0.7964760000, 1.0436700000, 1.4912300000, 2.3042500000, 3.7813500000", \
            "0.5412300000, 0.5446860000, 0.5504160000, 0.5593630000, 0.5740610000, 0.5983690000, 0.6407860000, 0.7163960000, 0.8530190000, 1.1002000000, 1.5477600000, 2.3608200000, 3.8379400000", \
            "0.6172760000, 0.6207680000, 0.6264300000, 0.6355610000, 0.6501060000, 0.6744350000, 0.7168290000, 0.7926150000, 0.9290850000, 1.1761700000, 1.6238100000, 2.4369500000, 3.9142100000", \
            "0.7180340000, 0.7215990000, 0.7272790000, 0.7363300000, 0.7509840000, 0.7752810000, 0.8176780000, 0.8933550000, 1.0299600000, 1.2769400000, 1.7247800000, 2.5379100000, 4.0151300000", \
            "0.8498630000, 0.8534240000, 0.8590240000, 0.8681540000, 0.8827600000, 0.9071390000, 0.9494860000, 1.0251100000, 1.1617200000, 1.4087500000, 1.8566700000, 2.6696500000, 4.1469900000", \
            "1.0220000000, 1.0255400000, 1.0312300000, 1.0403200000, 1.0549200000, 1.0793100000, 1.1217000000, 1.1972800000, 1.3339900000, 1.5807400000, 2.0286300000, 2.8419800000, 4.3191500000", \
            "1.2502100000, 1.2537200000, 1.2594300000, 1.2684800000, 1.2831000000, 1.3074400000, 1.3497600000, 1.4254900000, 1.5621200000, 1.8089000000, 2.2570200000, 3.0699200000, 4.5474200000");
        }
        rise_transition ("delay_GATE_N_Q_falling_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009082621, 0.0016498800, 0.0029970502, 0.0054442200, 0.0098895518, 0.0179646000, 0.0326331935, 0.0592791000, 0.1076819712, 0.1956070000, 0.3553250729, 0.6454570000");
          values ("0.0208906000, 0.0237419000, 0.0286570000, 0.0376502000, 0.0538038000, 0.0840058000, 0.1408020000, 0.2454120000, 0.4362100000, 0.7838650000, 1.4131900000, 2.5565000000, 4.6337700000", \
            "0.0209140000, 0.0238179000, 0.0287707000, 0.0376338000, 0.0537912000, 0.0840292000, 0.1405390000, 0.2454250000, 0.4361940000, 0.7836340000, 1.4133500000, 2.5560200000, 4.6340500000", \
            "0.0209127000, 0.0237434000, 0.0287689000, 0.0376237000, 0.0538116000, 0.0840915000, 0.1407800000, 0.2454500000, 0.4362290000, 0.7837370000, 1.4121700000, 2.5563900000, 4.6341500000", \
            "0.0209058000, 0.0237622000, 0.0287687000, 0.0376218000, 0.0537939000, 0.0841022000, 0.1406150000, 0.2454910000, 0.4362050000, 0.7833680000, 1.4133500000, 2.5558900000, 4.6341600000", \
            "0.0208991000, 0.0238077000, 0.0287688000, 0.0376479000, 0.0537721000, 0.0839507000, 0.1407260000, 0.2454800000, 0.4362830000, 0.7834150000, 1.4131700000, 2.5563500000, 4.6340700000", \
            "0.0210129000, 0.0237916000, 0.0287596000, 0.0375971000, 0.0538167000, 0.0841096000, 0.1406810000, 0.2454840000, 0.4362960000, 0.7837800000, 1.4121800000, 2.5563700000, 4.6341500000", \
            "0.0209967000, 0.0237875000, 0.0286883000, 0.0376470000, 0.0537823000, 0.0840437000, 0.1405270000, 0.2453360000, 0.4363690000, 0.7838770000, 1.4131200000, 2.5565900000, 4.6339600000", \
            "0.0209911000, 0.0238085000, 0.0287681000, 0.0376261000, 0.0537766000, 0.0840166000, 0.1405600000, 0.2453780000, 0.4362240000, 0.7836900000, 1.4132900000, 2.5565600000, 4.6340500000", \
            "0.0210022000, 0.0238118000, 0.0287452000, 0.0376330000, 0.0537844000, 0.0841261000, 0.1408350000, 0.2454820000, 0.4362710000, 0.7838840000, 1.4123100000, 2.5563900000, 4.6341300000", \
            "0.0209873000, 0.0236685000, 0.0287521000, 0.0376431000, 0.0537826000, 0.0841431000, 0.1407300000, 0.2453940000, 0.4362580000, 0.7837250000, 1.4133500000, 2.5562100000, 4.6341200000");
        }
        cell_fall ("delay_GATE_N_Q_falling_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009082621, 0.0016498800, 0.0029970502, 0.0054442200, 0.0098895518, 0.0179646000, 0.0326331935, 0.0592791000, 0.1076819712, 0.1956070000, 0.3553250729, 0.6454570000");
          values ("0.2704970000, 0.2735140000, 0.2782890000, 0.2854940000, 0.2960490000, 0.3116550000, 0.3355130000, 0.3740320000, 0.4402070000, 0.5586330000, 0.7734090000, 1.1632700000, 1.8714200000", \
            "0.2781960000, 0.2812630000, 0.2860550000, 0.2932430000, 0.3037320000, 0.3193930000, 0.3432440000, 0.3817980000, 0.4479620000, 0.5663730000, 0.7812270000, 1.1709800000, 1.8790700000", \
            "0.3020470000, 0.3050510000, 0.3098350000, 0.3170290000, 0.3275810000, 0.3432010000, 0.3670470000, 0.4055950000, 0.4717020000, 0.5902140000, 0.8050870000, 1.1949100000, 1.9029900000", \
            "0.3707090000, 0.3737690000, 0.3786630000, 0.3858090000, 0.3964100000, 0.4119600000, 0.4358540000, 0.4744390000, 0.5406570000, 0.6590700000, 0.8739930000, 1.2637300000, 1.9718200000", \
            "0.4347470000, 0.4377760000, 0.4426220000, 0.4497250000, 0.4604280000, 0.4760550000, 0.4998630000, 0.5383330000, 0.6046590000, 0.7230100000, 0.9379790000, 1.3278300000, 2.0359400000", \
            "0.5219810000, 0.5250750000, 0.5298110000, 0.5370530000, 0.5475630000, 0.5632490000, 0.5870920000, 0.6256480000, 0.6918710000, 0.8103590000, 1.0254500000, 1.4151900000, 2.1233000000", \
            "0.6396030000, 0.6426910000, 0.6474530000, 0.6547260000, 0.6652530000, 0.6809030000, 0.7047270000, 0.7433590000, 0.8096210000, 0.9280600000, 1.1431100000, 1.5328400000, 2.2410500000", \
            "0.7964730000, 0.7994780000, 0.8043590000, 0.8115680000, 0.8221570000, 0.8378080000, 0.8616980000, 0.9002750000, 0.9664920000, 1.0850500000, 1.3001900000, 1.6897200000, 2.3980500000", \
            "1.0036600000, 1.0067500000, 1.0116400000, 1.0187700000, 1.0294400000, 1.0451300000, 1.0690300000, 1.1076000000, 1.1739000000, 1.2925500000, 1.5075000000, 1.8970800000, 2.6054700000", \
            "1.2779000000, 1.2809900000, 1.2858200000, 1.2931000000, 1.3037300000, 1.3194300000, 1.3433600000, 1.3820300000, 1.4483200000, 1.5669500000, 1.7816900000, 2.1717300000, 2.8799800000");
        }
        fall_transition ("delay_GATE_N_Q_falling_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009082621, 0.0016498800, 0.0029970502, 0.0054442200, 0.0098895518, 0.0179646000, 0.0326331935, 0.0592791000, 0.1076819712, 0.1956070000, 0.3553250729, 0.6454570000");
          values ("0.0184737000, 0.0202826000, 0.0232257000, 0.0280611000, 0.0360426000, 0.0497633000, 0.0741537000, 0.1189180000, 0.2027440000, 0.3588000000, 0.6448300000, 1.1650900000, 2.1096400000", \
            "0.0184629000, 0.0202767000, 0.0232346000, 0.0280309000, 0.0359992000, 0.0497799000, 0.0741477000, 0.1189290000, 0.2027200000, 0.3587960000, 0.6447620000, 1.1650700000, 2.1100700000", \
            "0.0185056000, 0.0202663000, 0.0232404000, 0.0280590000, 0.0360022000, 0.0497886000, 0.0741279000, 0.1189280000, 0.2027100000, 0.3588090000, 0.6446980000, 1.1651600000, 2.1101300000", \
            "0.0184223000, 0.0202685000, 0.0232240000, 0.0280485000, 0.0360678000, 0.0497346000, 0.0741462000, 0.1188940000, 0.2027570000, 0.3587810000, 0.6446920000, 1.1646900000, 2.1101400000", \
            "0.0184460000, 0.0202891000, 0.0232407000, 0.0280600000, 0.0360441000, 0.0498060000, 0.0741403000, 0.1189340000, 0.2027490000, 0.3587550000, 0.6449460000, 1.1652100000, 2.1100500000", \
            "0.0184496000, 0.0203055000, 0.0233041000, 0.0280920000, 0.0360469000, 0.0498049000, 0.0741746000, 0.1189320000, 0.2027970000, 0.3587230000, 0.6446140000, 1.1652600000, 2.1095700000", \
            "0.0185322000, 0.0203509000, 0.0233221000, 0.0281551000, 0.0361267000, 0.0498351000, 0.0741469000, 0.1189200000, 0.2027910000, 0.3587970000, 0.6446040000, 1.1652500000, 2.1099200000", \
            "0.0185860000, 0.0204170000, 0.0233685000, 0.0281975000, 0.0361657000, 0.0499025000, 0.0742353000, 0.1189330000, 0.2027190000, 0.3588270000, 0.6448560000, 1.1650900000, 2.1101300000", \
            "0.0186959000, 0.0205284000, 0.0234742000, 0.0283327000, 0.0362730000, 0.0500011000, 0.0743264000, 0.1190350000, 0.2028410000, 0.3588590000, 0.6448870000, 1.1647200000, 2.1099300000", \
            "0.0189169000, 0.0207144000, 0.0236957000, 0.0285065000, 0.0364686000, 0.0501324000, 0.0744351000, 0.1190910000, 0.2028460000, 0.3588670000, 0.6449340000, 1.1649300000, 2.1100300000");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_D_Q_combinational") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009082621, 0.0016498800, 0.0029970502, 0.0054442200, 0.0098895518, 0.0179646000, 0.0326331935, 0.0592791000, 0.1076819712, 0.1956070000, 0.3553250729, 0.6454570000");
          values ("0.3528510000, 0.3563620000, 0.3620620000, 0.3711010000, 0.3856370000, 0.4099420000, 0.4523220000, 0.5280600000, 0.6643340000, 0.9116740000, 1.3593700000, 2.1725000000, 3.6496800000", \
            "0.3600150000, 0.3635200000, 0.3691770000, 0.3782190000, 0.3927330000, 0.4170610000, 0.4594490000, 0.5350910000, 0.6717580000, 0.9185330000, 1.3665400000, 2.1796400000, 3.6568000000", \
            "0.3799040000, 0.3834210000, 0.3891010000, 0.3980810000, 0.4126120000, 0.4369560000, 0.4793370000, 0.5549770000, 0.6916110000, 0.9384270000, 1.3863100000, 2.1996000000, 3.6766800000", \
            "0.4192200000, 0.4227370000, 0.4284090000, 0.4374300000, 0.4519940000, 0.4762750000, 0.5186440000, 0.5944320000, 0.7309640000, 0.9780720000, 1.4258000000, 2.2389400000, 3.7160700000", \
            "0.4477300000, 0.4512400000, 0.4569250000, 0.4659490000, 0.4804710000, 0.5047930000, 0.5471510000, 0.6229400000, 0.7594300000, 1.0065000000, 1.4540400000, 2.2673500000, 3.7445900000", \
            "0.4827340000, 0.4862490000, 0.4919060000, 0.5009470000, 0.5154800000, 0.5397140000, 0.5821290000, 0.6579510000, 0.7943100000, 1.0412200000, 1.4892900000, 2.3024400000, 3.7795900000", \
            "0.5236280000, 0.5271460000, 0.5328420000, 0.5418600000, 0.5563850000, 0.5806970000, 0.6230580000, 0.6988570000, 0.8353950000, 1.0823100000, 1.5300900000, 2.3433500000, 3.8204200000", \
            "0.5678450000, 0.5713630000, 0.5770740000, 0.5860840000, 0.6006460000, 0.6249030000, 0.6672910000, 0.7429590000, 0.8796480000, 1.1264300000, 1.5741800000, 2.3875700000, 3.8647300000", \
            "0.6095830000, 0.6130750000, 0.6187660000, 0.6277790000, 0.6423460000, 0.6666350000, 0.7090630000, 0.7847300000, 0.9212950000, 1.1683800000, 1.6160700000, 2.4291500000, 3.9063800000", \
            "0.6368490000, 0.6403230000, 0.6460420000, 0.6550810000, 0.6696360000, 0.6939280000, 0.7363260000, 0.8120300000, 0.9486240000, 1.1956500000, 1.6434800000, 2.4566300000, 3.9337600000");
        }
        rise_transition ("delay_D_Q_combinational") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009082621, 0.0016498800, 0.0029970502, 0.0054442200, 0.0098895518, 0.0179646000, 0.0326331935, 0.0592791000, 0.1076819712, 0.1956070000, 0.3553250729, 0.6454570000");
          values ("0.0210080000, 0.0237637000, 0.0286939000, 0.0375366000, 0.0536053000, 0.0839715000, 0.1407120000, 0.2452610000, 0.4364860000, 0.7825020000, 1.4131700000, 2.5561900000, 4.6339700000", \
            "0.0210472000, 0.0237299000, 0.0286935000, 0.0375367000, 0.0536683000, 0.0839665000, 0.1407760000, 0.2454670000, 0.4356870000, 0.7836440000, 1.4132600000, 2.5562100000, 4.6339700000", \
            "0.0209142000, 0.0237611000, 0.0286864000, 0.0375326000, 0.0537037000, 0.0840277000, 0.1406230000, 0.2454740000, 0.4363100000, 0.7838990000, 1.4131100000, 2.5561900000, 4.6339600000", \
            "0.0209514000, 0.0238066000, 0.0286898000, 0.0375414000, 0.0536617000, 0.0840306000, 0.1407220000, 0.2453310000, 0.4357110000, 0.7835840000, 1.4133500000, 2.5564700000, 4.6340500000", \
            "0.0209738000, 0.0237432000, 0.0286423000, 0.0375376000, 0.0536082000, 0.0840208000, 0.1406740000, 0.2451590000, 0.4364260000, 0.7826930000, 1.4126100000, 2.5562700000, 4.6341500000", \
            "0.0209479000, 0.0238229000, 0.0286703000, 0.0375408000, 0.0536795000, 0.0839353000, 0.1407930000, 0.2453100000, 0.4365140000, 0.7836680000, 1.4132200000, 2.5560900000, 4.6340900000", \
            "0.0209185000, 0.0236490000, 0.0287074000, 0.0375174000, 0.0536868000, 0.0839978000, 0.1405750000, 0.2454180000, 0.4357660000, 0.7834840000, 1.4131200000, 2.5565000000, 4.6338900000", \
            "0.0209389000, 0.0238290000, 0.0287117000, 0.0374551000, 0.0537128000, 0.0839306000, 0.1408010000, 0.2454740000, 0.4356450000, 0.7830290000, 1.4132900000, 2.5560200000, 4.6339100000", \
            "0.0209448000, 0.0238412000, 0.0287413000, 0.0374485000, 0.0536531000, 0.0839974000, 0.1407180000, 0.2454700000, 0.4361220000, 0.7837600000, 1.4131200000, 2.5565500000, 4.6338600000", \
            "0.0210331000, 0.0239079000, 0.0287731000, 0.0375828000, 0.0536952000, 0.0840143000, 0.1407400000, 0.2454950000, 0.4362190000, 0.7837870000, 1.4133500000, 2.5563600000, 4.6338900000");
        }
        cell_fall ("delay_D_Q_combinational") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009082621, 0.0016498800, 0.0029970502, 0.0054442200, 0.0098895518, 0.0179646000, 0.0326331935, 0.0592791000, 0.1076819712, 0.1956070000, 0.3553250729, 0.6454570000");
          values ("0.2559850000, 0.2589830000, 0.2636140000, 0.2706790000, 0.2811560000, 0.2967300000, 0.3205830000, 0.3591890000, 0.4255250000, 0.5437040000, 0.7529590000, 1.1160700000, 1.7511100000", \
            "0.2636470000, 0.2666120000, 0.2712520000, 0.2782580000, 0.2887960000, 0.3043680000, 0.3282450000, 0.3668320000, 0.4331430000, 0.5513230000, 0.7612920000, 1.1255000000, 1.7621300000", \
            "0.2878260000, 0.2908320000, 0.2954540000, 0.3025170000, 0.3130090000, 0.3285050000, 0.3523960000, 0.3909790000, 0.4573470000, 0.5757000000, 0.7869560000, 1.1547600000, 1.7953600000", \
            "0.3513580000, 0.3543650000, 0.3590230000, 0.3660940000, 0.3765490000, 0.3921010000, 0.4159880000, 0.4545520000, 0.5208820000, 0.6395110000, 0.8528740000, 1.2284800000, 1.8810400000", \
            "0.4028810000, 0.4058090000, 0.4105150000, 0.4175470000, 0.4280340000, 0.4436260000, 0.4674660000, 0.5060080000, 0.5723650000, 0.6910240000, 0.9053030000, 1.2864100000, 1.9501800000", \
            "0.4718190000, 0.4747990000, 0.4794730000, 0.4865080000, 0.4969320000, 0.5125180000, 0.5364180000, 0.5749480000, 0.6413090000, 0.7598560000, 0.9749900000, 1.3609700000, 2.0397000000", \
            "0.5636920000, 0.5666190000, 0.5712870000, 0.5783780000, 0.5888510000, 0.6043660000, 0.6282700000, 0.6668500000, 0.7331640000, 0.8517770000, 1.0664800000, 1.4558500000, 2.1501200000", \
            "0.6854280000, 0.6883980000, 0.6930720000, 0.7001190000, 0.7105380000, 0.7261010000, 0.7500290000, 0.7885780000, 0.8549210000, 0.9735270000, 1.1886400000, 1.5783700000, 2.2829300000", \
            "0.8474010000, 0.8503670000, 0.8550540000, 0.8621220000, 0.8725930000, 0.8881740000, 0.9120550000, 0.9505860000, 1.0169400000, 1.1355800000, 1.3507600000, 1.7406100000, 2.4486300000", \
            "1.0662500000, 1.0692300000, 1.0739100000, 1.0810100000, 1.0915100000, 1.1071100000, 1.1309600000, 1.1696000000, 1.2359000000, 1.3544600000, 1.5697400000, 1.9596300000, 2.6680900000");
        }
        fall_transition ("delay_D_Q_combinational") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009082621, 0.0016498800, 0.0029970502, 0.0054442200, 0.0098895518, 0.0179646000, 0.0326331935, 0.0592791000, 0.1076819712, 0.1956070000, 0.3553250729, 0.6454570000");
          values ("0.0179090000, 0.0197162000, 0.0226540000, 0.0275157000, 0.0356661000, 0.0494921000, 0.0739829000, 0.1187970000, 0.2027680000, 0.3588250000, 0.6448890000, 1.1649300000, 2.1099800000", \
            "0.0179381000, 0.0197168000, 0.0226746000, 0.0275226000, 0.0356163000, 0.0495174000, 0.0739667000, 0.1187980000, 0.2027580000, 0.3588000000, 0.6449550000, 1.1647100000, 2.1099900000", \
            "0.0178862000, 0.0197176000, 0.0226334000, 0.0275332000, 0.0356176000, 0.0495057000, 0.0739641000, 0.1188050000, 0.2027520000, 0.3587480000, 0.6446090000, 1.1653200000, 2.1099800000", \
            "0.0179381000, 0.0197177000, 0.0226739000, 0.0275251000, 0.0356215000, 0.0495045000, 0.0739707000, 0.1188450000, 0.2027370000, 0.3588030000, 0.6449370000, 1.1650400000, 2.1094500000", \
            "0.0179226000, 0.0197275000, 0.0226762000, 0.0275631000, 0.0356478000, 0.0495087000, 0.0739672000, 0.1187800000, 0.2027580000, 0.3587810000, 0.6449480000, 1.1649300000, 2.1099700000", \
            "0.0179509000, 0.0197353000, 0.0227118000, 0.0275352000, 0.0356828000, 0.0495201000, 0.0740068000, 0.1188450000, 0.2027840000, 0.3587600000, 0.6446190000, 1.1651200000, 2.1098800000", \
            "0.0179496000, 0.0197337000, 0.0227073000, 0.0275438000, 0.0356813000, 0.0495387000, 0.0739870000, 0.1188480000, 0.2027600000, 0.3588240000, 0.6448830000, 1.1649200000, 2.1093600000", \
            "0.0180220000, 0.0198056000, 0.0227466000, 0.0275811000, 0.0357097000, 0.0495600000, 0.0740380000, 0.1188440000, 0.2027500000, 0.3588010000, 0.6446300000, 1.1647900000, 2.1101300000", \
            "0.0180586000, 0.0198585000, 0.0228151000, 0.0276363000, 0.0357756000, 0.0496027000, 0.0740791000, 0.1188890000, 0.2027760000, 0.3587570000, 0.6449470000, 1.1649700000, 2.1098200000", \
            "0.0181753000, 0.0199714000, 0.0229459000, 0.0277409000, 0.0358738000, 0.0497093000, 0.0741427000, 0.1188860000, 0.2027850000, 0.3587130000, 0.6449490000, 1.1652800000, 2.1097500000");
        }
      }
    }
  }
}
