/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__dfxbp_2 --corner tt_025C_1v80 on 8 workers at commit e87cad18d24a; inputs sha256 df2df17c147765e19b145049ad06b634c90f9925c47294c5aa23343d9774641d (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt (the files that define sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8), ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib, area from the kit's LEF. */
library ("gipicap_tt_025C_1v80_sky130_fd_sc_hd__dfxbp_2") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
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
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  lu_table_template ("delay_CLK_Q_rising_edge") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
    index_2 ("0.0005000000, 0.0008501823, 0.0014456200, 0.0024580828, 0.0041796400, 0.0071069291, 0.0120844000, 0.0205478572, 0.0349388000, 0.0594085669, 0.1010160000, 0.2920630000");
  }
  lu_table_template ("delay_CLK_Q_N_rising_edge") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 0.9879850707, 1.5000000000");
    index_2 ("0.0005000000, 0.0008567789, 0.0014681400, 0.0025157397, 0.0043108600, 0.0073869097, 0.0126579000, 0.0216900308, 0.0371671000, 0.1091330000, 0.3204440000");
  }
  cell ("sky130_fd_sc_hd__dfxbp_2") {
    area : 26.2752000000;
    ff ("IQ", "IQ_N") {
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
      capacitance : 0.0013311750;
      rise_capacitance : 0.0013311700;
      fall_capacitance : 0.0013311800;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0010901550;
      rise_capacitance : 0.0010901600;
      fall_capacitance : 0.0010901500;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.2844254941;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008501823, 0.0014456200, 0.0024580828, 0.0041796400, 0.0071069291, 0.0120844000, 0.0205478572, 0.0349388000, 0.0594085669, 0.1010160000, 0.2920630000");
          values ("0.1864880000, 0.1886470000, 0.1919700000, 0.1970140000, 0.2046860000, 0.2166370000, 0.2358970000, 0.2678600000, 0.3218100000, 0.4125330000, 0.5661120000, 1.2695600000", \
            "0.1911260000, 0.1932960000, 0.1966130000, 0.2016650000, 0.2093270000, 0.2212910000, 0.2405410000, 0.2725030000, 0.3264460000, 0.4171810000, 0.5707910000, 1.2742100000", \
            "0.2018470000, 0.2040160000, 0.2073470000, 0.2123900000, 0.2200460000, 0.2320150000, 0.2512800000, 0.2832220000, 0.3371700000, 0.4279090000, 0.5814060000, 1.2849200000", \
            "0.2223400000, 0.2244920000, 0.2278490000, 0.2328740000, 0.2405540000, 0.2525120000, 0.2717390000, 0.3037420000, 0.3576540000, 0.4484330000, 0.6019920000, 1.3054700000", \
            "0.2506130000, 0.2527790000, 0.2561070000, 0.2611570000, 0.2688300000, 0.2807870000, 0.3000540000, 0.3319970000, 0.3859630000, 0.4767080000, 0.6303590000, 1.3337400000", \
            "0.2667150000, 0.2688600000, 0.2722070000, 0.2772700000, 0.2849220000, 0.2968650000, 0.3161560000, 0.3481170000, 0.4020850000, 0.4927620000, 0.6463930000, 1.3497700000", \
            "0.2828880000, 0.2850090000, 0.2883660000, 0.2934120000, 0.3010960000, 0.3130500000, 0.3323100000, 0.3642400000, 0.4182240000, 0.5089680000, 0.6625360000, 1.3657800000", \
            "0.2969590000, 0.2991150000, 0.3024500000, 0.3075120000, 0.3151750000, 0.3271140000, 0.3464020000, 0.3783420000, 0.4322950000, 0.5230570000, 0.6766250000, 1.3799700000", \
            "0.3051280000, 0.3073020000, 0.3106360000, 0.3156840000, 0.3233530000, 0.3353160000, 0.3545840000, 0.3865460000, 0.4404730000, 0.5312290000, 0.6846800000, 1.3880500000");
        }
        rise_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008501823, 0.0014456200, 0.0024580828, 0.0041796400, 0.0071069291, 0.0120844000, 0.0205478572, 0.0349388000, 0.0594085669, 0.1010160000, 0.2920630000");
          values ("0.0150161000, 0.0168138000, 0.0195831000, 0.0244240000, 0.0326208000, 0.0468637000, 0.0719937000, 0.1161190000, 0.1914470000, 0.3198540000, 0.5380220000, 1.5396300000", \
            "0.0150851000, 0.0167671000, 0.0196196000, 0.0244139000, 0.0326200000, 0.0468529000, 0.0719940000, 0.1161710000, 0.1915240000, 0.3198890000, 0.5383180000, 1.5396600000", \
            "0.0150180000, 0.0167967000, 0.0196181000, 0.0243820000, 0.0326441000, 0.0468512000, 0.0719972000, 0.1161670000, 0.1913780000, 0.3198900000, 0.5373460000, 1.5394800000", \
            "0.0150851000, 0.0167690000, 0.0195846000, 0.0244260000, 0.0326257000, 0.0468542000, 0.0719779000, 0.1161560000, 0.1914700000, 0.3196740000, 0.5383140000, 1.5396200000", \
            "0.0149908000, 0.0167874000, 0.0195935000, 0.0243681000, 0.0325566000, 0.0468714000, 0.0719896000, 0.1161870000, 0.1913620000, 0.3195520000, 0.5376670000, 1.5391200000", \
            "0.0150721000, 0.0168100000, 0.0195967000, 0.0244376000, 0.0326363000, 0.0468749000, 0.0719749000, 0.1160760000, 0.1913450000, 0.3198960000, 0.5383180000, 1.5393000000", \
            "0.0149833000, 0.0167497000, 0.0195933000, 0.0244245000, 0.0325978000, 0.0468652000, 0.0719732000, 0.1160130000, 0.1913710000, 0.3196920000, 0.5372660000, 1.5400900000", \
            "0.0150766000, 0.0168466000, 0.0196718000, 0.0244158000, 0.0326419000, 0.0468754000, 0.0720111000, 0.1161720000, 0.1914020000, 0.3194010000, 0.5382270000, 1.5397400000", \
            "0.0151002000, 0.0168600000, 0.0196405000, 0.0244710000, 0.0326430000, 0.0468996000, 0.0719960000, 0.1161740000, 0.1913900000, 0.3196770000, 0.5380340000, 1.5399100000");
        }
        cell_fall ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008501823, 0.0014456200, 0.0024580828, 0.0041796400, 0.0071069291, 0.0120844000, 0.0205478572, 0.0349388000, 0.0594085669, 0.1010160000, 0.2920630000");
          values ("0.1757820000, 0.1778750000, 0.1809570000, 0.1853870000, 0.1915580000, 0.2000760000, 0.2120010000, 0.2292010000, 0.2551280000, 0.2960420000, 0.3633840000, 0.6703450000", \
            "0.1803880000, 0.1824710000, 0.1855620000, 0.1899860000, 0.1961680000, 0.2046730000, 0.2166050000, 0.2338090000, 0.2597280000, 0.3006460000, 0.3680110000, 0.6749670000", \
            "0.1911290000, 0.1932210000, 0.1963390000, 0.2007630000, 0.2069340000, 0.2154410000, 0.2273500000, 0.2445730000, 0.2705060000, 0.3114220000, 0.3787520000, 0.6857190000", \
            "0.2108990000, 0.2130010000, 0.2161120000, 0.2205070000, 0.2266750000, 0.2351700000, 0.2471330000, 0.2643410000, 0.2902120000, 0.3311780000, 0.3985070000, 0.7056190000", \
            "0.2372670000, 0.2393600000, 0.2424590000, 0.2468630000, 0.2530230000, 0.2615550000, 0.2734730000, 0.2906570000, 0.3166000000, 0.3575210000, 0.4248590000, 0.7318990000", \
            "0.2519520000, 0.2540530000, 0.2571160000, 0.2615570000, 0.2677450000, 0.2762320000, 0.2881750000, 0.3053840000, 0.3312990000, 0.3722260000, 0.4395510000, 0.7467240000", \
            "0.2660330000, 0.2681030000, 0.2712310000, 0.2756720000, 0.2818190000, 0.2903340000, 0.3022620000, 0.3194710000, 0.3453710000, 0.3863050000, 0.4536720000, 0.7608560000", \
            "0.2768480000, 0.2789350000, 0.2820470000, 0.2864590000, 0.2926350000, 0.3011550000, 0.3130840000, 0.3302800000, 0.3562180000, 0.3971310000, 0.4644650000, 0.7713580000", \
            "0.2796330000, 0.2817430000, 0.2848430000, 0.2892510000, 0.2954270000, 0.3039440000, 0.3158880000, 0.3330600000, 0.3590020000, 0.3999290000, 0.4672600000, 0.7744180000");
        }
        fall_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008501823, 0.0014456200, 0.0024580828, 0.0041796400, 0.0071069291, 0.0120844000, 0.0205478572, 0.0349388000, 0.0594085669, 0.1010160000, 0.2920630000");
          values ("0.0146208000, 0.0158398000, 0.0176459000, 0.0202982000, 0.0243033000, 0.0305942000, 0.0406790000, 0.0573686000, 0.0855824000, 0.1344170000, 0.2198810000, 0.6221010000", \
            "0.0146264000, 0.0158361000, 0.0176495000, 0.0203023000, 0.0243088000, 0.0305942000, 0.0407014000, 0.0573833000, 0.0855770000, 0.1344190000, 0.2199170000, 0.6219550000", \
            "0.0146287000, 0.0158470000, 0.0176622000, 0.0202898000, 0.0243088000, 0.0305947000, 0.0406998000, 0.0573809000, 0.0855825000, 0.1344150000, 0.2198730000, 0.6220910000", \
            "0.0146302000, 0.0158446000, 0.0176507000, 0.0203039000, 0.0243005000, 0.0305941000, 0.0406728000, 0.0573818000, 0.0855765000, 0.1344170000, 0.2199080000, 0.6220660000", \
            "0.0146307000, 0.0158617000, 0.0176507000, 0.0202943000, 0.0243244000, 0.0305932000, 0.0406897000, 0.0573841000, 0.0855742000, 0.1344220000, 0.2199230000, 0.6219810000", \
            "0.0146305000, 0.0158496000, 0.0176687000, 0.0202997000, 0.0243215000, 0.0305988000, 0.0407074000, 0.0573848000, 0.0855814000, 0.1343920000, 0.2199190000, 0.6221430000", \
            "0.0146258000, 0.0158474000, 0.0176510000, 0.0203125000, 0.0243080000, 0.0305734000, 0.0407008000, 0.0573792000, 0.0855758000, 0.1344110000, 0.2198810000, 0.6220970000", \
            "0.0146384000, 0.0158567000, 0.0176650000, 0.0203159000, 0.0243293000, 0.0306035000, 0.0406978000, 0.0573886000, 0.0855880000, 0.1344120000, 0.2198790000, 0.6220850000", \
            "0.0146334000, 0.0158598000, 0.0176693000, 0.0203118000, 0.0243205000, 0.0306070000, 0.0407004000, 0.0573890000, 0.0855739000, 0.1344200000, 0.2199000000, 0.6220690000");
        }
      }
    }
    pin ("Q_N") {
      direction : "output";
      function : "IQ_N";
      max_capacitance : 0.2842896698;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_CLK_Q_N_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008567789, 0.0014681400, 0.0025157397, 0.0043108600, 0.0073869097, 0.0126579000, 0.0216900308, 0.0371671000, 0.1091330000, 0.3204440000");
          values ("0.2413900000, 0.2434970000, 0.2467530000, 0.2517550000, 0.2595180000, 0.2718420000, 0.2920620000, 0.3260620000, 0.3835700000, 0.6495480000, 1.4272400000", \
            "0.2459980000, 0.2480970000, 0.2513540000, 0.2563660000, 0.2641160000, 0.2764430000, 0.2966630000, 0.3306510000, 0.3882140000, 0.6541290000, 1.4318800000", \
            "0.2567560000, 0.2588370000, 0.2621100000, 0.2671070000, 0.2748800000, 0.2872090000, 0.3073890000, 0.3413680000, 0.3989610000, 0.6648920000, 1.4424800000", \
            "0.2765260000, 0.2786210000, 0.2818850000, 0.2868980000, 0.2946120000, 0.3069680000, 0.3271750000, 0.3611830000, 0.4186920000, 0.6848270000, 1.4623400000", \
            "0.3028750000, 0.3049380000, 0.3082310000, 0.3132420000, 0.3209830000, 0.3333310000, 0.3535180000, 0.3874940000, 0.4450200000, 0.7110330000, 1.4886500000", \
            "0.3316630000, 0.3337750000, 0.3370070000, 0.3420460000, 0.3497660000, 0.3621180000, 0.3823590000, 0.4163250000, 0.4739790000, 0.7398300000, 1.5173100000", \
            "0.3424730000, 0.3445840000, 0.3478270000, 0.3528470000, 0.3605960000, 0.3729240000, 0.3931670000, 0.4271330000, 0.4846590000, 0.7507830000, 1.5284000000", \
            "0.3452680000, 0.3473710000, 0.3506150000, 0.3556470000, 0.3633960000, 0.3757180000, 0.3959140000, 0.4299370000, 0.4873990000, 0.7534120000, 1.5309200000");
        }
        rise_transition ("delay_CLK_Q_N_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008567789, 0.0014681400, 0.0025157397, 0.0043108600, 0.0073869097, 0.0126579000, 0.0216900308, 0.0371671000, 0.1091330000, 0.3204440000");
          values ("0.0143556000, 0.0161020000, 0.0189978000, 0.0240373000, 0.0327359000, 0.0479522000, 0.0749730000, 0.1218050000, 0.2032350000, 0.5814640000, 1.6892700000", \
            "0.0143691000, 0.0160680000, 0.0190358000, 0.0240220000, 0.0327367000, 0.0480038000, 0.0749731000, 0.1218200000, 0.2032260000, 0.5815070000, 1.6891600000", \
            "0.0143615000, 0.0160735000, 0.0190351000, 0.0240353000, 0.0326726000, 0.0479434000, 0.0749728000, 0.1217730000, 0.2032290000, 0.5814760000, 1.6894300000", \
            "0.0143163000, 0.0160877000, 0.0190050000, 0.0240364000, 0.0326829000, 0.0479530000, 0.0749729000, 0.1217920000, 0.2032360000, 0.5809040000, 1.6893500000", \
            "0.0143806000, 0.0160685000, 0.0190215000, 0.0240353000, 0.0326818000, 0.0479470000, 0.0749731000, 0.1218150000, 0.2032370000, 0.5814340000, 1.6893200000", \
            "0.0143616000, 0.0160775000, 0.0190187000, 0.0240411000, 0.0327266000, 0.0479942000, 0.0749731000, 0.1218420000, 0.2028570000, 0.5807430000, 1.6894500000", \
            "0.0143588000, 0.0160799000, 0.0190141000, 0.0240334000, 0.0327354000, 0.0479557000, 0.0749589000, 0.1217580000, 0.2032370000, 0.5810800000, 1.6887100000", \
            "0.0143586000, 0.0160737000, 0.0190213000, 0.0240383000, 0.0326879000, 0.0479455000, 0.0748187000, 0.1217540000, 0.2032380000, 0.5814460000, 1.6896000000");
        }
        cell_fall ("delay_CLK_Q_N_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008567789, 0.0014681400, 0.0025157397, 0.0043108600, 0.0073869097, 0.0126579000, 0.0216900308, 0.0371671000, 0.1091330000, 0.3204440000");
          values ("0.2569000000, 0.2589230000, 0.2619050000, 0.2661980000, 0.2722600000, 0.2807580000, 0.2928190000, 0.3104580000, 0.3374950000, 0.4544850000, 0.7940550000", \
            "0.2615740000, 0.2635630000, 0.2665500000, 0.2708230000, 0.2768910000, 0.2854050000, 0.2974500000, 0.3151100000, 0.3421410000, 0.4591820000, 0.7988710000", \
            "0.2722950000, 0.2742940000, 0.2772370000, 0.2815630000, 0.2876440000, 0.2961150000, 0.3081690000, 0.3258080000, 0.3528790000, 0.4698750000, 0.8094410000", \
            "0.2927850000, 0.2947570000, 0.2977510000, 0.3020440000, 0.3081280000, 0.3166620000, 0.3286660000, 0.3463020000, 0.3733870000, 0.4904030000, 0.8300450000", \
            "0.3210890000, 0.3230530000, 0.3260420000, 0.3303290000, 0.3363970000, 0.3449170000, 0.3569410000, 0.3745980000, 0.4016470000, 0.5187580000, 0.8584170000", \
            "0.3533160000, 0.3553160000, 0.3583120000, 0.3625840000, 0.3686490000, 0.3772050000, 0.3892100000, 0.4068370000, 0.4339550000, 0.5508980000, 0.8907260000", \
            "0.3674320000, 0.3694050000, 0.3724020000, 0.3766930000, 0.3827350000, 0.3912280000, 0.4032820000, 0.4209490000, 0.4479990000, 0.5651270000, 0.9045810000", \
            "0.3755870000, 0.3776000000, 0.3805850000, 0.3848810000, 0.3909470000, 0.3994710000, 0.4115000000, 0.4291390000, 0.4562170000, 0.5732130000, 0.9130460000");
        }
        fall_transition ("delay_CLK_Q_N_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008567789, 0.0014681400, 0.0025157397, 0.0043108600, 0.0073869097, 0.0126579000, 0.0216900308, 0.0371671000, 0.1091330000, 0.3204440000");
          values ("0.0151321000, 0.0163207000, 0.0180489000, 0.0207084000, 0.0247645000, 0.0311716000, 0.0417001000, 0.0592698000, 0.0896872000, 0.2377770000, 0.6836520000", \
            "0.0151602000, 0.0163284000, 0.0180708000, 0.0206910000, 0.0247643000, 0.0311920000, 0.0416940000, 0.0592674000, 0.0896891000, 0.2378030000, 0.6835570000", \
            "0.0151416000, 0.0163165000, 0.0180667000, 0.0207065000, 0.0247439000, 0.0311912000, 0.0416942000, 0.0592692000, 0.0896902000, 0.2377820000, 0.6837000000", \
            "0.0151424000, 0.0163102000, 0.0180776000, 0.0207133000, 0.0247447000, 0.0311960000, 0.0416872000, 0.0592872000, 0.0896810000, 0.2377880000, 0.6837090000", \
            "0.0151841000, 0.0163214000, 0.0180719000, 0.0207135000, 0.0247618000, 0.0311742000, 0.0416974000, 0.0592687000, 0.0896889000, 0.2377710000, 0.6835740000", \
            "0.0151402000, 0.0163255000, 0.0180646000, 0.0207141000, 0.0247566000, 0.0311868000, 0.0416859000, 0.0592870000, 0.0896775000, 0.2377680000, 0.6836070000", \
            "0.0151659000, 0.0163181000, 0.0180681000, 0.0207149000, 0.0247384000, 0.0311740000, 0.0417002000, 0.0592863000, 0.0896949000, 0.2377870000, 0.6835490000", \
            "0.0151400000, 0.0163172000, 0.0180672000, 0.0206897000, 0.0247472000, 0.0311960000, 0.0416994000, 0.0592792000, 0.0896912000, 0.2377820000, 0.6834830000");
        }
      }
    }
  }
}
