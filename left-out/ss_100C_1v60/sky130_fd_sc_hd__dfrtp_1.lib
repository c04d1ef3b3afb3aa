/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__dfrtp_1 --corner ss_100C_1v60 on 8 workers at commit e87cad18d24a; inputs sha256 d25ef5ec2c3b73847d9a2ae9716153329abe17b53dd89ec67b5e68f15041c6fe (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ss (the files that define sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8), ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__ss_100C_1v60.lib, area from the kit's LEF. */
library ("gipicap_ss_100C_1v60_sky130_fd_sc_hd__dfrtp_1") {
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
  lu_table_template ("delay_CLK_Q_rising_edge") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
    index_2 ("0.0005000000, 0.0008681503, 0.0015073700, 0.0026172450, 0.0045443200, 0.0078902934, 0.0136999000, 0.0237871638, 0.0413017000, 0.0717122017, 0.1245140000, 0.2161933562, 0.3753760000");
  }
  lu_table_template ("delay_RESET_B_Q_clear") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0100000000, 0.0129555877, 0.0167847252, 0.0217455979, 0.0281727000, 0.0364993882, 0.0472871020, 0.0612632191, 0.0793701000, 0.1028286287, 0.1332205313, 0.1725950270, 0.2236070000, 0.2896959756, 0.3753181175, 0.4862466212, 0.6299610000, 1.0573721596, 1.3698877282, 1.7747700000, 2.2993181119, 2.9789008040, 3.8593398425, 5.0000000000");
    index_2 ("0.0005000000, 0.0006588438, 0.0008681503, 0.0011439509, 0.0015073700, 0.0019862418, 0.0026172450, 0.0034487098, 0.0045443200, 0.0059879895, 0.0068736449, 0.0078902934, 0.0103969337, 0.0136999000, 0.0180521956, 0.0237871638, 0.0413017000, 0.0544227511, 0.0717122017, 0.1245140000, 0.2161933562, 0.3753760000");
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.0240000000;
    ff ("IQ", "IQ_N") {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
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
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.0012873350;
      rise_capacitance : 0.0012873300;
      fall_capacitance : 0.0012873400;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0010440400;
      rise_capacitance : 0.0010440400;
      fall_capacitance : 0.0010440400;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.0017776200;
      rise_capacitance : 0.0017776900;
      fall_capacitance : 0.0017775500;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.1037601016;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0008681503, 0.0015073700, 0.0026172450, 0.0045443200, 0.0078902934, 0.0136999000, 0.0237871638, 0.0413017000, 0.0717122017, 0.1245140000, 0.2161933562, 0.3753760000");
          values ("0.2748090000, 0.2815560000, 0.2918240000, 0.3072000000, 0.3306140000, 0.3675110000, 0.4284880000, 0.5321820000, 0.7115040000, 1.0211800000, 1.5590900000, 2.4925900000, 4.1134000000", \
            "0.2822870000, 0.2890050000, 0.2992860000, 0.3146710000, 0.3380620000, 0.3749870000, 0.4359390000, 0.5396190000, 0.7189650000, 1.0286500000, 1.5665500000, 2.5000500000, 4.1208700000", \
            "0.3034380000, 0.3101680000, 0.3203580000, 0.3357690000, 0.3592080000, 0.3961170000, 0.4570260000, 0.5607760000, 0.7400560000, 1.0498800000, 1.5877600000, 2.5211600000, 4.1420200000", \
            "0.3574880000, 0.3642500000, 0.3745220000, 0.3899050000, 0.4133270000, 0.4502440000, 0.5112170000, 0.6148880000, 0.7942010000, 1.1038600000, 1.6418000000, 2.5753300000, 4.1962000000", \
            "0.4001570000, 0.4069610000, 0.4171550000, 0.4326060000, 0.4560100000, 0.4929530000, 0.5539090000, 0.6575150000, 0.8368940000, 1.1465800000, 1.6846200000, 2.6179800000, 4.2389800000", \
            "0.4552720000, 0.4620880000, 0.4723440000, 0.4877190000, 0.5110790000, 0.5480670000, 0.6090580000, 0.7128090000, 0.8921110000, 1.2019900000, 1.7396500000, 2.6733100000, 4.2943300000", \
            "0.5252840000, 0.5321550000, 0.5423600000, 0.5578720000, 0.5811120000, 0.6181810000, 0.6791090000, 0.7829480000, 0.9620490000, 1.2720500000, 1.8099900000, 2.7434800000, 4.3643300000", \
            "0.6112450000, 0.6180150000, 0.6282450000, 0.6436910000, 0.6670350000, 0.7039660000, 0.7648930000, 0.8687600000, 1.0481000000, 1.3576900000, 1.8957200000, 2.8294400000, 4.4503500000", \
            "0.7095220000, 0.7163200000, 0.7265950000, 0.7419910000, 0.7654060000, 0.8023230000, 0.8632910000, 0.9670430000, 1.1464700000, 1.4562400000, 1.9942400000, 2.9278300000, 4.5488100000", \
            "0.8090570000, 0.8158050000, 0.8261720000, 0.8416170000, 0.8650230000, 0.9019570000, 0.9629570000, 1.0667900000, 1.2460400000, 1.5560500000, 2.0939900000, 3.0275400000, 4.6486200000");
        }
        rise_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0008681503, 0.0015073700, 0.0026172450, 0.0045443200, 0.0078902934, 0.0136999000, 0.0237871638, 0.0413017000, 0.0717122017, 0.1245140000, 0.2161933562, 0.3753760000");
          values ("0.0294861000, 0.0351048000, 0.0442744000, 0.0593351000, 0.0850200000, 0.1301840000, 0.2110330000, 0.3543600000, 0.6042020000, 1.0415100000, 1.7968300000, 3.1093800000, 5.3893600000", \
            "0.0294406000, 0.0351082000, 0.0442570000, 0.0593419000, 0.0849772000, 0.1302220000, 0.2110010000, 0.3543640000, 0.6050490000, 1.0415000000, 1.7968200000, 3.1094600000, 5.3893900000", \
            "0.0295239000, 0.0351120000, 0.0442602000, 0.0593045000, 0.0849426000, 0.1301640000, 0.2110520000, 0.3543590000, 0.6041770000, 1.0413900000, 1.7969200000, 3.1093100000, 5.3895900000", \
            "0.0295218000, 0.0351207000, 0.0442884000, 0.0593364000, 0.0850518000, 0.1301620000, 0.2108940000, 0.3543600000, 0.6042500000, 1.0415100000, 1.7967300000, 3.1096100000, 5.3893600000", \
            "0.0295135000, 0.0351325000, 0.0443160000, 0.0593255000, 0.0850616000, 0.1300790000, 0.2107860000, 0.3543690000, 0.6044380000, 1.0415000000, 1.7969200000, 3.1096300000, 5.3893500000", \
            "0.0295101000, 0.0351570000, 0.0443023000, 0.0593622000, 0.0849219000, 0.1302470000, 0.2107500000, 0.3543110000, 0.6052790000, 1.0412100000, 1.7965900000, 3.1095000000, 5.3895600000", \
            "0.0295266000, 0.0351055000, 0.0443930000, 0.0593900000, 0.0848941000, 0.1301790000, 0.2110580000, 0.3543790000, 0.6052010000, 1.0413700000, 1.7968800000, 3.1096400000, 5.3895000000", \
            "0.0295516000, 0.0351598000, 0.0444272000, 0.0594169000, 0.0849559000, 0.1301840000, 0.2110790000, 0.3543220000, 0.6043550000, 1.0404500000, 1.7966400000, 3.1092600000, 5.3893800000", \
            "0.0298310000, 0.0351918000, 0.0445005000, 0.0594904000, 0.0850933000, 0.1302640000, 0.2110150000, 0.3543870000, 0.6049320000, 1.0414700000, 1.7960000000, 3.1094700000, 5.3895400000", \
            "0.0298454000, 0.0355675000, 0.0446336000, 0.0597062000, 0.0852167000, 0.1304490000, 0.2111910000, 0.3544160000, 0.6053500000, 1.0414900000, 1.7968200000, 3.1097200000, 5.3897000000");
        }
        cell_fall ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0008681503, 0.0015073700, 0.0026172450, 0.0045443200, 0.0078902934, 0.0136999000, 0.0237871638, 0.0413017000, 0.0717122017, 0.1245140000, 0.2161933562, 0.3753760000");
          values ("0.3037420000, 0.3098690000, 0.3186280000, 0.3307940000, 0.3476930000, 0.3714800000, 0.4062850000, 0.4599370000, 0.5475190000, 0.6967620000, 0.9549900000, 1.4026100000, 2.1798300000", \
            "0.3111780000, 0.3172710000, 0.3260220000, 0.3382110000, 0.3551090000, 0.3788650000, 0.4136680000, 0.4673300000, 0.5549530000, 0.7041100000, 0.9623350000, 1.4099900000, 2.1872400000", \
            "0.3326560000, 0.3387770000, 0.3475320000, 0.3597620000, 0.3766170000, 0.4004160000, 0.4352320000, 0.4888670000, 0.5764520000, 0.7257010000, 0.9838220000, 1.4314100000, 2.2087200000", \
            "0.3859970000, 0.3921570000, 0.4008910000, 0.4130930000, 0.4299420000, 0.4537730000, 0.4885340000, 0.5422070000, 0.6298410000, 0.7790200000, 1.0372500000, 1.4846500000, 2.2621000000", \
            "0.4268600000, 0.4329950000, 0.4417360000, 0.4539040000, 0.4708360000, 0.4946300000, 0.5293940000, 0.5830550000, 0.6706640000, 0.8198630000, 1.0780700000, 1.5255300000, 2.3029100000", \
            "0.4794520000, 0.4855730000, 0.4943150000, 0.5064040000, 0.5234090000, 0.5471680000, 0.5819700000, 0.6356330000, 0.7232540000, 0.8724370000, 1.1305000000, 1.5780300000, 2.3553500000", \
            "0.5449890000, 0.5510670000, 0.5599730000, 0.5721160000, 0.5889160000, 0.6128160000, 0.6476610000, 0.7012950000, 0.7888590000, 0.9378680000, 1.1961800000, 1.6437100000, 2.4210600000", \
            "0.6225670000, 0.6287000000, 0.6374300000, 0.6496880000, 0.6665210000, 0.6903390000, 0.7251300000, 0.7787960000, 0.8664340000, 1.0155200000, 1.2736700000, 1.7213400000, 2.4985400000", \
            "0.7058320000, 0.7119060000, 0.7207330000, 0.7329590000, 0.7498620000, 0.7736900000, 0.8084750000, 0.8621440000, 0.9496340000, 1.0988600000, 1.3568300000, 1.8046300000, 2.5818600000", \
            "0.7808270000, 0.7869730000, 0.7957870000, 0.8080200000, 0.8248980000, 0.8487120000, 0.8835350000, 0.9371810000, 1.0247600000, 1.1738000000, 1.4321700000, 1.8795800000, 2.6568900000");
        }
        fall_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0008681503, 0.0015073700, 0.0026172450, 0.0045443200, 0.0078902934, 0.0136999000, 0.0237871638, 0.0413017000, 0.0717122017, 0.1245140000, 0.2161933562, 0.3753760000");
          values ("0.0283601000, 0.0318612000, 0.0370764000, 0.0449858000, 0.0574996000, 0.0780461000, 0.1127900000, 0.1735270000, 0.2826690000, 0.4775060000, 0.8205220000, 1.4170800000, 2.4535200000", \
            "0.0284005000, 0.0319147000, 0.0370779000, 0.0449987000, 0.0575321000, 0.0780265000, 0.1127640000, 0.1736040000, 0.2826850000, 0.4774600000, 0.8204240000, 1.4171000000, 2.4535200000", \
            "0.0283994000, 0.0319215000, 0.0370910000, 0.0449818000, 0.0575725000, 0.0780000000, 0.1127450000, 0.1735920000, 0.2825720000, 0.4775740000, 0.8205460000, 1.4177600000, 2.4538700000", \
            "0.0283589000, 0.0319392000, 0.0371081000, 0.0450110000, 0.0575109000, 0.0780334000, 0.1127410000, 0.1736220000, 0.2827090000, 0.4774960000, 0.8205230000, 1.4176200000, 2.4539300000", \
            "0.0284177000, 0.0318981000, 0.0371359000, 0.0449841000, 0.0575095000, 0.0780195000, 0.1127680000, 0.1735990000, 0.2827070000, 0.4775300000, 0.8205170000, 1.4176800000, 2.4542500000", \
            "0.0284515000, 0.0319617000, 0.0371514000, 0.0450411000, 0.0574770000, 0.0780108000, 0.1127460000, 0.1735890000, 0.2827130000, 0.4775620000, 0.8204800000, 1.4170900000, 2.4537700000", \
            "0.0284391000, 0.0319834000, 0.0371756000, 0.0450428000, 0.0575546000, 0.0780349000, 0.1127520000, 0.1735630000, 0.2826260000, 0.4773020000, 0.8204020000, 1.4177100000, 2.4536700000", \
            "0.0284563000, 0.0320251000, 0.0371905000, 0.0450844000, 0.0575419000, 0.0780775000, 0.1128210000, 0.1736170000, 0.2826560000, 0.4773440000, 0.8204550000, 1.4169800000, 2.4537300000", \
            "0.0284971000, 0.0320096000, 0.0372101000, 0.0450808000, 0.0576046000, 0.0780905000, 0.1128340000, 0.1735820000, 0.2826130000, 0.4773290000, 0.8203610000, 1.4172200000, 2.4540200000", \
            "0.0284887000, 0.0320618000, 0.0372614000, 0.0451268000, 0.0576026000, 0.0781115000, 0.1128330000, 0.1736700000, 0.2826010000, 0.4774780000, 0.8205470000, 1.4173500000, 2.4539600000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        cell_fall ("delay_RESET_B_Q_clear") {
          index_1 ("0.0100000000, 0.0129555877, 0.0167847252, 0.0217455979, 0.0281727000, 0.0364993882, 0.0472871020, 0.0612632191, 0.0793701000, 0.1028286287, 0.1332205313, 0.1725950270, 0.2236070000, 0.2896959756, 0.3753181175, 0.4862466212, 0.6299610000, 1.0573721596, 1.3698877282, 1.7747700000, 2.2993181119, 2.9789008040, 3.8593398425, 5.0000000000");
          index_2 ("0.0005000000, 0.0006588438, 0.0008681503, 0.0011439509, 0.0015073700, 0.0019862418, 0.0026172450, 0.0034487098, 0.0045443200, 0.0059879895, 0.0068736449, 0.0078902934, 0.0103969337, 0.0136999000, 0.0180521956, 0.0237871638, 0.0413017000, 0.0544227511, 0.0717122017, 0.1245140000, 0.2161933562, 0.3753760000");
          values ("0.1701260000, 0.1730180000, 0.1764740000, 0.1806650000, 0.1856980000, 0.1916030000, 0.1985880000, 0.2068500000, 0.2165980000, 0.2282570000, 0.2349950000, 0.2424080000, 0.2593570000, 0.2792630000, 0.3029800000, 0.3322690000, 0.4184410000, 0.4837400000, 0.5682380000, 0.8257820000, 1.2730900000, 2.0494900000", \
            "0.1714860000, 0.1743480000, 0.1777680000, 0.1819540000, 0.1869750000, 0.1928830000, 0.1999140000, 0.2081240000, 0.2178910000, 0.2295490000, 0.2362830000, 0.2437030000, 0.2606290000, 0.2805660000, 0.3042740000, 0.3335700000, 0.4197180000, 0.4850400000, 0.5695690000, 0.8271170000, 1.2744000000, 2.0507900000", \
            "0.1731850000, 0.1760440000, 0.1795000000, 0.1836530000, 0.1886870000, 0.1946130000, 0.2016000000, 0.2098820000, 0.2196020000, 0.2312790000, 0.2380190000, 0.2454430000, 0.2623720000, 0.2822920000, 0.3060000000, 0.3352920000, 0.4214550000, 0.4867530000, 0.5712820000, 0.8288940000, 1.2761000000, 2.0524500000", \
            "0.1754150000, 0.1783250000, 0.1817720000, 0.1859530000, 0.1909500000, 0.1968890000, 0.2039220000, 0.2121360000, 0.2218950000, 0.2335560000, 0.2402890000, 0.2477270000, 0.2646740000, 0.2845830000, 0.3082840000, 0.3375850000, 0.4237210000, 0.4890320000, 0.5735690000, 0.8310550000, 1.2784200000, 2.0547800000", \
            "0.1784920000, 0.1813190000, 0.1848180000, 0.1889220000, 0.1939810000, 0.1999270000, 0.2069210000, 0.2151470000, 0.2249260000, 0.2365960000, 0.2433020000, 0.2507270000, 0.2676730000, 0.2876060000, 0.3113310000, 0.3405960000, 0.4267430000, 0.4920950000, 0.5765660000, 0.8341600000, 1.2814700000, 2.0578900000", \
            "0.1824440000, 0.1853090000, 0.1887800000, 0.1929230000, 0.1979260000, 0.2038470000, 0.2108710000, 0.2191150000, 0.2288800000, 0.2405590000, 0.2472820000, 0.2547070000, 0.2716640000, 0.2915840000, 0.3152800000, 0.3445780000, 0.4307490000, 0.4960490000, 0.5805830000, 0.8381620000, 1.2854300000, 2.0618000000", \
            "0.1876290000, 0.1905540000, 0.1940010000, 0.1981660000, 0.2031500000, 0.2090710000, 0.2160990000, 0.2243370000, 0.2341110000, 0.2457770000, 0.2525070000, 0.2599130000, 0.2768820000, 0.2967720000, 0.3205080000, 0.3497890000, 0.4359380000, 0.5012800000, 0.5858170000, 0.8433730000, 1.2906400000, 2.0671100000", \
            "0.1944640000, 0.1973580000, 0.2007390000, 0.2049760000, 0.2099820000, 0.2158780000, 0.2229300000, 0.2311490000, 0.2409520000, 0.2526310000, 0.2593530000, 0.2667630000, 0.2837140000, 0.3035960000, 0.3273670000, 0.3566460000, 0.4428070000, 0.5081320000, 0.5926240000, 0.8503020000, 1.2975300000, 2.0739700000", \
            "0.2034680000, 0.2062360000, 0.2097970000, 0.2139920000, 0.2189850000, 0.2248920000, 0.2319110000, 0.2401420000, 0.2498750000, 0.2615590000, 0.2683040000, 0.2757190000, 0.2926950000, 0.3125690000, 0.3362940000, 0.3655820000, 0.4517490000, 0.5171470000, 0.6015990000, 0.8590890000, 1.3064800000, 2.0829900000", \
            "0.2152570000, 0.2181430000, 0.2215370000, 0.2256980000, 0.2307170000, 0.2366550000, 0.2436460000, 0.2519140000, 0.2616350000, 0.2732850000, 0.2800650000, 0.2874450000, 0.3043740000, 0.3243080000, 0.3480340000, 0.3773600000, 0.4634990000, 0.5288740000, 0.6133460000, 0.8707590000, 1.3182600000, 2.0949000000", \
            "0.2306500000, 0.2334770000, 0.2369650000, 0.2411140000, 0.2460780000, 0.2520390000, 0.2589970000, 0.2672540000, 0.2769960000, 0.2886410000, 0.2953640000, 0.3027830000, 0.3197770000, 0.3396340000, 0.3633480000, 0.3926660000, 0.4788650000, 0.5441020000, 0.6286620000, 0.8863050000, 1.3336200000, 2.1102400000", \
            "0.2507500000, 0.2536190000, 0.2570480000, 0.2612030000, 0.2661760000, 0.2721160000, 0.2790460000, 0.2873080000, 0.2970300000, 0.3086700000, 0.3153690000, 0.3228080000, 0.3398090000, 0.3597190000, 0.3834320000, 0.4126730000, 0.4988780000, 0.5642550000, 0.6486910000, 0.9063640000, 1.3537300000, 2.1303600000", \
            "0.2769300000, 0.2798900000, 0.2833100000, 0.2874850000, 0.2924300000, 0.2983140000, 0.3052680000, 0.3134860000, 0.3231940000, 0.3348560000, 0.3415140000, 0.3489640000, 0.3659160000, 0.3858270000, 0.4095600000, 0.4387210000, 0.5250530000, 0.5903740000, 0.6748020000, 0.9322870000, 1.3798700000, 2.1565800000", \
            "0.3111010000, 0.3139180000, 0.3173450000, 0.3215670000, 0.3265250000, 0.3323900000, 0.3393340000, 0.3474890000, 0.3571520000, 0.3688510000, 0.3755420000, 0.3829740000, 0.3998230000, 0.4197920000, 0.4435310000, 0.4728430000, 0.5590420000, 0.6243910000, 0.7087760000, 0.9662890000, 1.4138800000, 2.1907400000", \
            "0.3553300000, 0.3581250000, 0.3615330000, 0.3656570000, 0.3706360000, 0.3765660000, 0.3834170000, 0.3916120000, 0.4013350000, 0.4129150000, 0.4196550000, 0.4270850000, 0.4439840000, 0.4639010000, 0.4876360000, 0.5169300000, 0.6034680000, 0.6684100000, 0.7527800000, 1.0104800000, 1.4579100000, 2.2348700000", \
            "0.4115740000, 0.4144700000, 0.4179150000, 0.4221260000, 0.4270530000, 0.4329690000, 0.4399150000, 0.4480490000, 0.4578290000, 0.4695270000, 0.4762640000, 0.4836720000, 0.5005750000, 0.5204850000, 0.5441600000, 0.5735390000, 0.6603060000, 0.7248980000, 0.8093080000, 1.0670900000, 1.5145100000, 2.2915000000", \
            "0.4789040000, 0.4819730000, 0.4857780000, 0.4904110000, 0.4956660000, 0.5019460000, 0.5094020000, 0.5179960000, 0.5280090000, 0.5399500000, 0.5468460000, 0.5544140000, 0.5714220000, 0.5913230000, 0.6149970000, 0.6442670000, 0.7311930000, 0.7955870000, 0.8799570000, 1.1377500000, 1.5851800000, 2.3622800000", \
            "0.6508430000, 0.6546960000, 0.6594000000, 0.6648310000, 0.6713070000, 0.6789400000, 0.6877980000, 0.6978130000, 0.7094530000, 0.7230760000, 0.7308160000, 0.7391720000, 0.7573880000, 0.7779240000, 0.8018630000, 0.8312180000, 0.9185190000, 0.9826610000, 1.0669500000, 1.3245000000, 1.7721000000, 2.5491900000", \
            "0.7596820000, 0.7639830000, 0.7693820000, 0.7753350000, 0.7826000000, 0.7910150000, 0.8007260000, 0.8117600000, 0.8245620000, 0.8393100000, 0.8477340000, 0.8566910000, 0.8757850000, 0.8967030000, 0.9207530000, 0.9502050000, 1.0381300000, 1.1023100000, 1.1865900000, 1.4442100000, 1.8915300000, 2.6687200000", \
            "0.8872500000, 0.8919980000, 0.8979320000, 0.9048260000, 0.9128500000, 0.9221540000, 0.9329660000, 0.9452370000, 0.9593860000, 0.9757350000, 0.9849410000, 0.9946250000, 1.0146700000, 1.0360700000, 1.0603400000, 1.0897400000, 1.1785100000, 1.2425600000, 1.3269000000, 1.5845400000, 2.0319100000, 2.8089800000", \
            "1.0362300000, 1.0418300000, 1.0483500000, 1.0559500000, 1.0649100000, 1.0754200000, 1.0874300000, 1.1013200000, 1.1169800000, 1.1351700000, 1.1453900000, 1.1560300000, 1.1773300000, 1.1992000000, 1.2236300000, 1.2542600000, 1.3432600000, 1.4071500000, 1.4912900000, 1.7491100000, 2.1963700000, 2.9734300000", \
            "1.2107700000, 1.2168800000, 1.2241100000, 1.2328100000, 1.2429300000, 1.2547500000, 1.2679800000, 1.2834700000, 1.3010400000, 1.3213700000, 1.3327900000, 1.3445500000, 1.3673300000, 1.3897500000, 1.4143600000, 1.4473700000, 1.5360600000, 1.5998400000, 1.6838700000, 1.9414200000, 2.3888900000, 3.1659400000", \
            "1.4147300000, 1.4216200000, 1.4297100000, 1.4396400000, 1.4508500000, 1.4639400000, 1.4790300000, 1.4961900000, 1.5159000000, 1.5387100000, 1.5514600000, 1.5645200000, 1.5890200000, 1.6119600000, 1.6378000000, 1.6729400000, 1.7614700000, 1.8250900000, 1.9090300000, 2.1663200000, 2.6135800000, 3.3909100000", \
            "1.6535900000, 1.6613600000, 1.6702400000, 1.6811000000, 1.6942000000, 1.7088200000, 1.7255600000, 1.7448100000, 1.7670200000, 1.7925300000, 1.8068400000, 1.8213200000, 1.8475400000, 1.8709700000, 1.9005500000, 1.9360600000, 2.0245600000, 2.0880500000, 2.1718600000, 2.4286700000, 2.8759600000, 3.6531900000");
        }
        fall_transition ("delay_RESET_B_Q_clear") {
          index_1 ("0.0100000000, 0.0129555877, 0.0167847252, 0.0217455979, 0.0281727000, 0.0364993882, 0.0472871020, 0.0612632191, 0.0793701000, 0.1028286287, 0.1332205313, 0.1725950270, 0.2236070000, 0.2896959756, 0.3753181175, 0.4862466212, 0.6299610000, 1.0573721596, 1.3698877282, 1.7747700000, 2.2993181119, 2.9789008040, 3.8593398425, 5.0000000000");
          index_2 ("0.0005000000, 0.0006588438, 0.0008681503, 0.0011439509, 0.0015073700, 0.0019862418, 0.0026172450, 0.0034487098, 0.0045443200, 0.0059879895, 0.0068736449, 0.0078902934, 0.0103969337, 0.0136999000, 0.0180521956, 0.0237871638, 0.0413017000, 0.0544227511, 0.0717122017, 0.1245140000, 0.2161933562, 0.3753760000");
          values ("0.0298786000, 0.0316443000, 0.0337174000, 0.0362937000, 0.0393520000, 0.0432594000, 0.0479583000, 0.0541760000, 0.0620395000, 0.0717829000, 0.0773291000, 0.0833793000, 0.0975808000, 0.1158310000, 0.1401740000, 0.1773040000, 0.2881200000, 0.3709540000, 0.4814010000, 0.8190560000, 1.4153000000, 2.4515900000", \
            "0.0299619000, 0.0316780000, 0.0337278000, 0.0362603000, 0.0393926000, 0.0432453000, 0.0480024000, 0.0541217000, 0.0620381000, 0.0717400000, 0.0773321000, 0.0833803000, 0.0976220000, 0.1158310000, 0.1401640000, 0.1773270000, 0.2881170000, 0.3710040000, 0.4811820000, 0.8190510000, 1.4152300000, 2.4517000000", \
            "0.0299564000, 0.0316261000, 0.0337307000, 0.0363098000, 0.0393647000, 0.0432942000, 0.0480119000, 0.0541115000, 0.0619946000, 0.0717412000, 0.0773282000, 0.0833828000, 0.0976046000, 0.1158280000, 0.1401930000, 0.1773200000, 0.2881110000, 0.3708130000, 0.4813270000, 0.8190140000, 1.4152700000, 2.4515900000", \
            "0.0299301000, 0.0316786000, 0.0337305000, 0.0362996000, 0.0393550000, 0.0432422000, 0.0480359000, 0.0540476000, 0.0620233000, 0.0717423000, 0.0772547000, 0.0834426000, 0.0976375000, 0.1158370000, 0.1402340000, 0.1773440000, 0.2881070000, 0.3709900000, 0.4813300000, 0.8189430000, 1.4152300000, 2.4515800000", \
            "0.0299724000, 0.0316789000, 0.0337616000, 0.0362851000, 0.0393618000, 0.0432621000, 0.0480588000, 0.0541722000, 0.0619709000, 0.0717025000, 0.0773249000, 0.0834292000, 0.0975935000, 0.1158230000, 0.1402520000, 0.1773370000, 0.2881070000, 0.3709650000, 0.4813840000, 0.8189220000, 1.4152200000, 2.4516000000", \
            "0.0299646000, 0.0316675000, 0.0337175000, 0.0362796000, 0.0393880000, 0.0432508000, 0.0480335000, 0.0541300000, 0.0620232000, 0.0717698000, 0.0773259000, 0.0834063000, 0.0975722000, 0.1158340000, 0.1402420000, 0.1773590000, 0.2881060000, 0.3709250000, 0.4813620000, 0.8189990000, 1.4152900000, 2.4517100000", \
            "0.0299460000, 0.0316496000, 0.0337401000, 0.0362812000, 0.0393452000, 0.0433170000, 0.0480515000, 0.0541937000, 0.0620345000, 0.0717388000, 0.0773317000, 0.0833492000, 0.0976017000, 0.1158240000, 0.1402490000, 0.1773670000, 0.2881010000, 0.3708200000, 0.4813060000, 0.8190030000, 1.4152300000, 2.4516100000", \
            "0.0299377000, 0.0316306000, 0.0337388000, 0.0362905000, 0.0393660000, 0.0433115000, 0.0479680000, 0.0541415000, 0.0620446000, 0.0717691000, 0.0772820000, 0.0834354000, 0.0976432000, 0.1158360000, 0.1401850000, 0.1774190000, 0.2880950000, 0.3709620000, 0.4813100000, 0.8189610000, 1.4152400000, 2.4516300000", \
            "0.0299917000, 0.0316304000, 0.0337297000, 0.0362789000, 0.0394165000, 0.0433256000, 0.0480458000, 0.0542064000, 0.0620419000, 0.0717163000, 0.0773355000, 0.0834021000, 0.0976060000, 0.1158380000, 0.1402650000, 0.1775200000, 0.2880600000, 0.3709400000, 0.4813410000, 0.8189170000, 1.4152300000, 2.4516500000", \
            "0.0299213000, 0.0316243000, 0.0337458000, 0.0362922000, 0.0394012000, 0.0432402000, 0.0480821000, 0.0541727000, 0.0620580000, 0.0717225000, 0.0773301000, 0.0834069000, 0.0976322000, 0.1158230000, 0.1403150000, 0.1776200000, 0.2879820000, 0.3708100000, 0.4812630000, 0.8188210000, 1.4152700000, 2.4516400000", \
            "0.0299611000, 0.0316203000, 0.0337220000, 0.0362342000, 0.0393641000, 0.0432450000, 0.0480570000, 0.0541987000, 0.0620082000, 0.0717574000, 0.0772888000, 0.0834593000, 0.0976096000, 0.1158380000, 0.1404010000, 0.1777400000, 0.2878980000, 0.3708640000, 0.4812010000, 0.8187780000, 1.4152300000, 2.4516800000", \
            "0.0298889000, 0.0315962000, 0.0336947000, 0.0362740000, 0.0393426000, 0.0432896000, 0.0480671000, 0.0541998000, 0.0620589000, 0.0718134000, 0.0773072000, 0.0834500000, 0.0976404000, 0.1158390000, 0.1404640000, 0.1779680000, 0.2878450000, 0.3707570000, 0.4811130000, 0.8186150000, 1.4152200000, 2.4517000000", \
            "0.0298814000, 0.0316026000, 0.0336449000, 0.0362429000, 0.0393201000, 0.0432510000, 0.0479834000, 0.0541301000, 0.0620615000, 0.0717467000, 0.0773466000, 0.0834617000, 0.0976377000, 0.1158360000, 0.1406340000, 0.1781780000, 0.2878170000, 0.3706510000, 0.4809820000, 0.8182510000, 1.4151800000, 2.4517000000", \
            "0.0298612000, 0.0315582000, 0.0336871000, 0.0362601000, 0.0393443000, 0.0431841000, 0.0479915000, 0.0541489000, 0.0620831000, 0.0718213000, 0.0774360000, 0.0834711000, 0.0976364000, 0.1158410000, 0.1409040000, 0.1784410000, 0.2876730000, 0.3704280000, 0.4807200000, 0.8181550000, 1.4152300000, 2.4517000000", \
            "0.0300260000, 0.0316560000, 0.0337612000, 0.0363482000, 0.0394663000, 0.0433593000, 0.0481548000, 0.0542707000, 0.0621544000, 0.0719177000, 0.0774853000, 0.0835241000, 0.0976832000, 0.1158170000, 0.1414490000, 0.1787170000, 0.2874900000, 0.3701740000, 0.4803170000, 0.8181190000, 1.4152200000, 2.4517100000", \
            "0.0315873000, 0.0331544000, 0.0351489000, 0.0375071000, 0.0404434000, 0.0442083000, 0.0488675000, 0.0549303000, 0.0627970000, 0.0723919000, 0.0778045000, 0.0838040000, 0.0978725000, 0.1159510000, 0.1424610000, 0.1790260000, 0.2871740000, 0.3697970000, 0.4795940000, 0.8180870000, 1.4148100000, 2.4515000000", \
            "0.0356100000, 0.0372314000, 0.0392532000, 0.0416095000, 0.0444800000, 0.0481467000, 0.0527065000, 0.0582232000, 0.0656770000, 0.0749596000, 0.0801046000, 0.0858780000, 0.0993613000, 0.1168390000, 0.1441490000, 0.1797160000, 0.2869870000, 0.3694900000, 0.4789090000, 0.8180250000, 1.4151900000, 2.4516400000", \
            "0.0464653000, 0.0482567000, 0.0505424000, 0.0531850000, 0.0563643000, 0.0601258000, 0.0647594000, 0.0707277000, 0.0781039000, 0.0865903000, 0.0911801000, 0.0963207000, 0.1080830000, 0.1264800000, 0.1525080000, 0.1853990000, 0.2889740000, 0.3698320000, 0.4774800000, 0.8178790000, 1.4151400000, 2.4516900000", \
            "0.0535771000, 0.0556503000, 0.0578547000, 0.0608004000, 0.0642497000, 0.0680098000, 0.0730570000, 0.0792584000, 0.0867510000, 0.0948580000, 0.0989963000, 0.1036030000, 0.1142050000, 0.1337440000, 0.1581860000, 0.1895120000, 0.2909880000, 0.3704530000, 0.4775210000, 0.8181790000, 1.4153000000, 2.4515900000", \
            "0.0619148000, 0.0642553000, 0.0667380000, 0.0697647000, 0.0735249000, 0.0776460000, 0.0831041000, 0.0896294000, 0.0975322000, 0.1051520000, 0.1087380000, 0.1127870000, 0.1236920000, 0.1424030000, 0.1650410000, 0.1945340000, 0.2929320000, 0.3708160000, 0.4777570000, 0.8183820000, 1.4154400000, 2.4516300000", \
            "0.0719137000, 0.0741149000, 0.0771012000, 0.0803458000, 0.0846495000, 0.0892431000, 0.0950004000, 0.1020900000, 0.1102470000, 0.1173350000, 0.1205430000, 0.1237160000, 0.1361260000, 0.1531810000, 0.1733800000, 0.2008220000, 0.2950740000, 0.3712320000, 0.4779310000, 0.8188490000, 1.4158300000, 2.4516600000", \
            "0.0832571000, 0.0862739000, 0.0892404000, 0.0928879000, 0.0975636000, 0.1024440000, 0.1088790000, 0.1165310000, 0.1251430000, 0.1317740000, 0.1344170000, 0.1366310000, 0.1511080000, 0.1658810000, 0.1835740000, 0.2085930000, 0.2976310000, 0.3718050000, 0.4781760000, 0.8191190000, 1.4162200000, 2.4522200000", \
            "0.0967260000, 0.1000980000, 0.1033340000, 0.1075240000, 0.1123250000, 0.1180560000, 0.1252390000, 0.1337380000, 0.1431790000, 0.1487950000, 0.1502580000, 0.1550370000, 0.1688850000, 0.1811760000, 0.1959130000, 0.2180490000, 0.3006220000, 0.3728080000, 0.4785870000, 0.8191620000, 1.4166100000, 2.4525700000", \
            "0.1125600000, 0.1155920000, 0.1197450000, 0.1244030000, 0.1298440000, 0.1361420000, 0.1439270000, 0.1535910000, 0.1635780000, 0.1682270000, 0.1690700000, 0.1763840000, 0.1887180000, 0.1984990000, 0.2102280000, 0.2290010000, 0.3042290000, 0.3739940000, 0.4791950000, 0.8191600000, 1.4166000000, 2.4529700000");
        }
      }
    }
  }
}
