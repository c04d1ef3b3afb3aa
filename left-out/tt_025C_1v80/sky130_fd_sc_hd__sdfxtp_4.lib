/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__sdfxtp_4 --corner tt_025C_1v80 on 8 workers at commit e87cad18d24a; inputs sha256 63c62b4a231db0a57d15ddda49da1e80248a4c678e95c5ce46e91b397e84fd42 (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt (the files that define sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8), ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib, area from the kit's LEF. */
library ("gipicap_tt_025C_1v80_sky130_fd_sc_hd__sdfxtp_4") {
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
    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
    index_2 ("0.0005000000, 0.0008947570, 0.0016011800, 0.0028653381, 0.0051275700, 0.0091758508, 0.0164203000, 0.0293844077, 0.0525839000, 0.0940997379, 0.1683930000, 0.5392550000");
  }
  cell ("sky130_fd_sc_hd__sdfxtp_4") {
    area : 30.0288000000;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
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
      capacitance : 0.0013311600;
      rise_capacitance : 0.0013311700;
      fall_capacitance : 0.0013311500;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCD") {
      direction : "input";
      capacitance : 0.0012731550;
      rise_capacitance : 0.0012731600;
      fall_capacitance : 0.0012731500;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCE") {
      direction : "input";
      capacitance : 0.0026425550;
      rise_capacitance : 0.0026425500;
      fall_capacitance : 0.0026425600;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.5392550000;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008947570, 0.0016011800, 0.0028653381, 0.0051275700, 0.0091758508, 0.0164203000, 0.0293844077, 0.0525839000, 0.0940997379, 0.1683930000, 0.5392550000");
          values ("0.1991870000, 0.2006950000, 0.2031590000, 0.2070640000, 0.2131310000, 0.2225100000, 0.2374690000, 0.2624890000, 0.3059920000, 0.3832350000, 0.5204770000, 1.2032200000", \
            "0.2037990000, 0.2053270000, 0.2078000000, 0.2116970000, 0.2177530000, 0.2271440000, 0.2421020000, 0.2671200000, 0.3106650000, 0.3878450000, 0.5251050000, 1.2078800000", \
            "0.2144890000, 0.2160000000, 0.2184650000, 0.2223640000, 0.2284230000, 0.2378090000, 0.2527760000, 0.2777790000, 0.3213470000, 0.3984180000, 0.5357140000, 1.2185900000", \
            "0.2349670000, 0.2364710000, 0.2389340000, 0.2428600000, 0.2488910000, 0.2582910000, 0.2732510000, 0.2982890000, 0.3418070000, 0.4189500000, 0.5562520000, 1.2390900000", \
            "0.2483050000, 0.2497960000, 0.2522780000, 0.2561860000, 0.2622250000, 0.2716230000, 0.2865910000, 0.3116170000, 0.3551490000, 0.4323130000, 0.5695990000, 1.2525000000", \
            "0.2632550000, 0.2647720000, 0.2672510000, 0.2711520000, 0.2772010000, 0.2866080000, 0.3015610000, 0.3265850000, 0.3701410000, 0.4472270000, 0.5846380000, 1.2674200000", \
            "0.2793800000, 0.2809200000, 0.2833650000, 0.2872790000, 0.2933140000, 0.3026960000, 0.3176950000, 0.3427260000, 0.3862060000, 0.4633940000, 0.6007410000, 1.2836400000", \
            "0.2956060000, 0.2971190000, 0.2995720000, 0.3034910000, 0.3095570000, 0.3189230000, 0.3339000000, 0.3589040000, 0.4024640000, 0.4796480000, 0.6168310000, 1.2998500000", \
            "0.3097040000, 0.3112140000, 0.3136840000, 0.3175920000, 0.3236540000, 0.3330430000, 0.3480180000, 0.3730240000, 0.4165800000, 0.4937490000, 0.6310150000, 1.3139500000", \
            "0.3179230000, 0.3194340000, 0.3219150000, 0.3258270000, 0.3318690000, 0.3412770000, 0.3562530000, 0.3812610000, 0.4248150000, 0.5019760000, 0.6392040000, 1.3219100000");
        }
        rise_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008947570, 0.0016011800, 0.0028653381, 0.0051275700, 0.0091758508, 0.0164203000, 0.0293844077, 0.0525839000, 0.0940997379, 0.1683930000, 0.5392550000");
          values ("0.0162875000, 0.0173055000, 0.0190526000, 0.0221308000, 0.0274997000, 0.0370398000, 0.0543999000, 0.0869576000, 0.1469100000, 0.2556530000, 0.4507990000, 1.4233600000", \
            "0.0162811000, 0.0173100000, 0.0191067000, 0.0221319000, 0.0274883000, 0.0370393000, 0.0544664000, 0.0869403000, 0.1469240000, 0.2556350000, 0.4507980000, 1.4235000000", \
            "0.0162938000, 0.0173080000, 0.0190975000, 0.0221530000, 0.0275073000, 0.0370512000, 0.0544128000, 0.0869583000, 0.1469170000, 0.2556620000, 0.4507970000, 1.4235200000", \
            "0.0162888000, 0.0172836000, 0.0191077000, 0.0221308000, 0.0275177000, 0.0370490000, 0.0544627000, 0.0869726000, 0.1469090000, 0.2556680000, 0.4507950000, 1.4235700000", \
            "0.0162857000, 0.0172875000, 0.0190974000, 0.0221358000, 0.0275065000, 0.0370416000, 0.0544057000, 0.0869609000, 0.1469170000, 0.2556590000, 0.4507980000, 1.4236100000", \
            "0.0162885000, 0.0173252000, 0.0191239000, 0.0221485000, 0.0275321000, 0.0370622000, 0.0545025000, 0.0869805000, 0.1469250000, 0.2554200000, 0.4508070000, 1.4235400000", \
            "0.0163000000, 0.0173199000, 0.0190661000, 0.0221677000, 0.0275048000, 0.0370511000, 0.0545050000, 0.0868829000, 0.1469250000, 0.2556670000, 0.4504480000, 1.4236100000", \
            "0.0162854000, 0.0173003000, 0.0191240000, 0.0221610000, 0.0275356000, 0.0370415000, 0.0544630000, 0.0869479000, 0.1469020000, 0.2556720000, 0.4507570000, 1.4236100000", \
            "0.0163170000, 0.0173354000, 0.0190835000, 0.0221576000, 0.0275236000, 0.0370544000, 0.0544298000, 0.0869682000, 0.1469280000, 0.2556360000, 0.4503760000, 1.4235700000", \
            "0.0163289000, 0.0173212000, 0.0191087000, 0.0221934000, 0.0275454000, 0.0370907000, 0.0544902000, 0.0869780000, 0.1469360000, 0.2556310000, 0.4507940000, 1.4236100000");
        }
        cell_fall ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008947570, 0.0016011800, 0.0028653381, 0.0051275700, 0.0091758508, 0.0164203000, 0.0293844077, 0.0525839000, 0.0940997379, 0.1683930000, 0.5392550000");
          values ("0.1965210000, 0.1980560000, 0.2005350000, 0.2043680000, 0.2100330000, 0.2181020000, 0.2294170000, 0.2454530000, 0.2690800000, 0.3059540000, 0.3672930000, 0.6657200000", \
            "0.2011110000, 0.2026490000, 0.2051260000, 0.2089710000, 0.2146380000, 0.2227050000, 0.2340000000, 0.2500380000, 0.2736870000, 0.3105610000, 0.3718980000, 0.6702050000", \
            "0.2118280000, 0.2133970000, 0.2158610000, 0.2196880000, 0.2253740000, 0.2334450000, 0.2447450000, 0.2607790000, 0.2844080000, 0.3212920000, 0.3826460000, 0.6809990000", \
            "0.2316400000, 0.2331350000, 0.2356320000, 0.2394980000, 0.2451570000, 0.2532140000, 0.2644960000, 0.2805400000, 0.3041680000, 0.3410620000, 0.4024100000, 0.7008090000", \
            "0.2440060000, 0.2455460000, 0.2480170000, 0.2518580000, 0.2575400000, 0.2655900000, 0.2769210000, 0.2929350000, 0.3165670000, 0.3534390000, 0.4147760000, 0.7134390000", \
            "0.2579320000, 0.2594700000, 0.2619350000, 0.2657680000, 0.2714540000, 0.2795420000, 0.2908280000, 0.3068830000, 0.3304990000, 0.3673790000, 0.4287040000, 0.7272150000", \
            "0.2726160000, 0.2741120000, 0.2766000000, 0.2804530000, 0.2861250000, 0.2941860000, 0.3055160000, 0.3215470000, 0.3451730000, 0.3820400000, 0.4433910000, 0.7417870000", \
            "0.2866380000, 0.2882030000, 0.2906890000, 0.2945110000, 0.3002390000, 0.3082600000, 0.3195900000, 0.3355970000, 0.3592730000, 0.3960870000, 0.4574380000, 0.7559180000", \
            "0.2974330000, 0.2989790000, 0.3014430000, 0.3052930000, 0.3109670000, 0.3190260000, 0.3303290000, 0.3463830000, 0.3700200000, 0.4068920000, 0.4682350000, 0.7666220000", \
            "0.3002260000, 0.3017450000, 0.3042190000, 0.3080870000, 0.3137470000, 0.3218170000, 0.3330970000, 0.3491340000, 0.3728090000, 0.4096880000, 0.4710040000, 0.7693980000");
        }
        fall_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008947570, 0.0016011800, 0.0028653381, 0.0051275700, 0.0091758508, 0.0164203000, 0.0293844077, 0.0525839000, 0.0940997379, 0.1683930000, 0.5392550000");
          values ("0.0186792000, 0.0195487000, 0.0209529000, 0.0231140000, 0.0263539000, 0.0311978000, 0.0389340000, 0.0518108000, 0.0741135000, 0.1143450000, 0.1889300000, 0.5772910000", \
            "0.0186789000, 0.0195458000, 0.0209339000, 0.0231083000, 0.0263514000, 0.0312380000, 0.0389203000, 0.0518102000, 0.0741103000, 0.1143470000, 0.1888990000, 0.5773210000", \
            "0.0186636000, 0.0195326000, 0.0209389000, 0.0231089000, 0.0263510000, 0.0312046000, 0.0389143000, 0.0518179000, 0.0740874000, 0.1143490000, 0.1888950000, 0.5773030000", \
            "0.0186624000, 0.0195124000, 0.0209362000, 0.0231093000, 0.0263400000, 0.0312395000, 0.0389491000, 0.0518130000, 0.0741060000, 0.1143450000, 0.1888950000, 0.5772640000", \
            "0.0186690000, 0.0195312000, 0.0209388000, 0.0231040000, 0.0263570000, 0.0312405000, 0.0389555000, 0.0518100000, 0.0741254000, 0.1143470000, 0.1889290000, 0.5773280000", \
            "0.0186587000, 0.0195332000, 0.0209339000, 0.0231046000, 0.0263277000, 0.0312394000, 0.0389170000, 0.0518338000, 0.0741083000, 0.1143400000, 0.1889380000, 0.5772790000", \
            "0.0186765000, 0.0195248000, 0.0209423000, 0.0231182000, 0.0263592000, 0.0312343000, 0.0389558000, 0.0518128000, 0.0741072000, 0.1143530000, 0.1888840000, 0.5773350000", \
            "0.0187053000, 0.0195452000, 0.0209436000, 0.0231240000, 0.0263572000, 0.0312191000, 0.0389559000, 0.0518265000, 0.0741235000, 0.1143490000, 0.1888900000, 0.5773410000", \
            "0.0187391000, 0.0195531000, 0.0209395000, 0.0231189000, 0.0263656000, 0.0312393000, 0.0389448000, 0.0518135000, 0.0741304000, 0.1143460000, 0.1889070000, 0.5773180000", \
            "0.0187033000, 0.0195588000, 0.0209515000, 0.0231281000, 0.0263679000, 0.0312218000, 0.0389538000, 0.0517736000, 0.0741332000, 0.1143510000, 0.1889370000, 0.5773280000");
        }
      }
    }
  }
}
