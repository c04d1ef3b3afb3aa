/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__edfxtp_1 --corner tt_025C_1v80 on 8 workers at commit 0716e6046a0b; inputs sha256 e71c29730e136867084f5be5bc747e9a9bc96afe7f8ed4c3436f17f630de35e2 (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt (the files that define sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8), ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib, area from the kit's LEF. */
library ("gipicap_tt_025C_1v80_sky130_fd_sc_hd__edfxtp_1") {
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
    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
    index_2 ("0.0005000000, 0.0008131759, 0.0013225100, 0.0021508617, 0.0034980500, 0.0056890529, 0.0092523900, 0.0150476232, 0.0244727000, 0.0398011935, 0.0647307000, 0.1712140000");
  }
  cell ("sky130_fd_sc_hd__edfxtp_1") {
    area : 30.0288000000;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&DE) | (IQ&!DE)";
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
      capacitance : 0.0013311650;
      rise_capacitance : 0.0013311700;
      fall_capacitance : 0.0013311600;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0013311350;
      rise_capacitance : 0.0013311400;
      fall_capacitance : 0.0013311300;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("DE") {
      direction : "input";
      capacitance : 0.0026041800;
      rise_capacitance : 0.0026041900;
      fall_capacitance : 0.0026041700;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.1421458765;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008131759, 0.0013225100, 0.0021508617, 0.0034980500, 0.0056890529, 0.0092523900, 0.0150476232, 0.0244727000, 0.0398011935, 0.0647307000, 0.1712140000");
          values ("0.1413910000, 0.1451870000, 0.1507190000, 0.1588150000, 0.1706940000, 0.1886060000, 0.2165890000, 0.2604660000, 0.3305780000, 0.4438690000, 0.6277110000, 1.4117300000", \
            "0.1432150000, 0.1470110000, 0.1525740000, 0.1606460000, 0.1725290000, 0.1904450000, 0.2184020000, 0.2623430000, 0.3323670000, 0.4458530000, 0.6299850000, 1.4135600000", \
            "0.1460470000, 0.1498320000, 0.1553620000, 0.1634630000, 0.1753400000, 0.1932570000, 0.2212270000, 0.2651570000, 0.3352140000, 0.4486290000, 0.6325510000, 1.4163800000", \
            "0.1503720000, 0.1541620000, 0.1596850000, 0.1677730000, 0.1796700000, 0.1975900000, 0.2255450000, 0.2695050000, 0.3395180000, 0.4529330000, 0.6370570000, 1.4207400000", \
            "0.1569450000, 0.1607250000, 0.1662590000, 0.1743400000, 0.1862340000, 0.2041540000, 0.2321130000, 0.2760350000, 0.3460450000, 0.4594230000, 0.6435490000, 1.4272800000", \
            "0.1660440000, 0.1698320000, 0.1753900000, 0.1834710000, 0.1953480000, 0.2132530000, 0.2412230000, 0.2851550000, 0.3552300000, 0.4685760000, 0.6527300000, 1.4363900000", \
            "0.1770780000, 0.1808600000, 0.1864230000, 0.1944790000, 0.2063730000, 0.2242810000, 0.2522720000, 0.2962040000, 0.3662710000, 0.4796030000, 0.6638330000, 1.4474200000", \
            "0.1897180000, 0.1935230000, 0.1990420000, 0.2071280000, 0.2190220000, 0.2369550000, 0.2649340000, 0.3088670000, 0.3789120000, 0.4922700000, 0.6764900000, 1.4600800000", \
            "0.2038280000, 0.2076140000, 0.2131570000, 0.2212410000, 0.2331330000, 0.2510390000, 0.2790110000, 0.3229710000, 0.3929910000, 0.5065020000, 0.6906560000, 1.4742300000", \
            "0.2187550000, 0.2225380000, 0.2280720000, 0.2361490000, 0.2480520000, 0.2659690000, 0.2939550000, 0.3379090000, 0.4079560000, 0.5213760000, 0.7054110000, 1.4890600000", \
            "0.2330110000, 0.2368150000, 0.2423510000, 0.2503970000, 0.2623300000, 0.2802590000, 0.3082080000, 0.3521420000, 0.4221790000, 0.5355450000, 0.7193430000, 1.5035500000", \
            "0.2440130000, 0.2478120000, 0.2533570000, 0.2614410000, 0.2733360000, 0.2912340000, 0.3192580000, 0.3631870000, 0.4333080000, 0.5466570000, 0.7308920000, 1.5145700000", \
            "0.2470430000, 0.2508360000, 0.2564010000, 0.2644930000, 0.2764170000, 0.2943180000, 0.3222890000, 0.3662800000, 0.4363430000, 0.5498320000, 0.7339280000, 1.5175800000");
        }
        rise_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008131759, 0.0013225100, 0.0021508617, 0.0034980500, 0.0056890529, 0.0092523900, 0.0150476232, 0.0244727000, 0.0398011935, 0.0647307000, 0.1712140000");
          values ("0.0191598000, 0.0224617000, 0.0277351000, 0.0360113000, 0.0494651000, 0.0718013000, 0.1080580000, 0.1680060000, 0.2659720000, 0.4258540000, 0.6878460000, 1.8047100000", \
            "0.0191283000, 0.0224537000, 0.0277225000, 0.0360127000, 0.0494704000, 0.0718001000, 0.1080720000, 0.1679360000, 0.2660040000, 0.4264930000, 0.6884640000, 1.8047000000", \
            "0.0191604000, 0.0224598000, 0.0277669000, 0.0360131000, 0.0495303000, 0.0717415000, 0.1082310000, 0.1679650000, 0.2659900000, 0.4257680000, 0.6882220000, 1.8047100000", \
            "0.0191966000, 0.0224525000, 0.0277483000, 0.0360078000, 0.0494988000, 0.0718018000, 0.1082270000, 0.1679030000, 0.2660030000, 0.4256930000, 0.6884850000, 1.8047100000", \
            "0.0191395000, 0.0224921000, 0.0277191000, 0.0359994000, 0.0494924000, 0.0716665000, 0.1082010000, 0.1679890000, 0.2660030000, 0.4259640000, 0.6878370000, 1.8047000000", \
            "0.0191630000, 0.0224924000, 0.0276963000, 0.0359989000, 0.0494522000, 0.0717348000, 0.1082200000, 0.1679930000, 0.2659710000, 0.4259800000, 0.6878260000, 1.8047000000", \
            "0.0191698000, 0.0225187000, 0.0277684000, 0.0360053000, 0.0494467000, 0.0716725000, 0.1082270000, 0.1679760000, 0.2659820000, 0.4259360000, 0.6880990000, 1.8047000000", \
            "0.0191823000, 0.0225265000, 0.0277559000, 0.0360179000, 0.0494940000, 0.0718018000, 0.1082310000, 0.1679270000, 0.2659990000, 0.4259510000, 0.6881110000, 1.8046800000", \
            "0.0191678000, 0.0224467000, 0.0277674000, 0.0360202000, 0.0494768000, 0.0717777000, 0.1080500000, 0.1678310000, 0.2656700000, 0.4261460000, 0.6885130000, 1.8047000000", \
            "0.0191438000, 0.0225099000, 0.0277677000, 0.0359948000, 0.0494903000, 0.0718055000, 0.1081250000, 0.1679090000, 0.2658040000, 0.4264660000, 0.6873560000, 1.8044700000", \
            "0.0191913000, 0.0225160000, 0.0277208000, 0.0360256000, 0.0494791000, 0.0717819000, 0.1082170000, 0.1679310000, 0.2656640000, 0.4261610000, 0.6881340000, 1.8047200000", \
            "0.0191976000, 0.0225265000, 0.0278015000, 0.0360306000, 0.0495141000, 0.0717784000, 0.1081960000, 0.1679970000, 0.2658860000, 0.4257980000, 0.6876160000, 1.8042600000", \
            "0.0192220000, 0.0225544000, 0.0278133000, 0.0360711000, 0.0494590000, 0.0717600000, 0.1082460000, 0.1679600000, 0.2659660000, 0.4259850000, 0.6882290000, 1.8037300000");
        }
        cell_fall ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008131759, 0.0013225100, 0.0021508617, 0.0034980500, 0.0056890529, 0.0092523900, 0.0150476232, 0.0244727000, 0.0398011935, 0.0647307000, 0.1712140000");
          values ("0.2161900000, 0.2218470000, 0.2296560000, 0.2401260000, 0.2539360000, 0.2720020000, 0.2956540000, 0.3261930000, 0.3669800000, 0.4243840000, 0.5095210000, 0.8541750000", \
            "0.2179950000, 0.2237090000, 0.2314160000, 0.2419340000, 0.2557650000, 0.2738190000, 0.2974510000, 0.3280000000, 0.3687810000, 0.4261870000, 0.5113250000, 0.8561170000", \
            "0.2206440000, 0.2263210000, 0.2340620000, 0.2445810000, 0.2584040000, 0.2764570000, 0.3001020000, 0.3306400000, 0.3714110000, 0.4288270000, 0.5139650000, 0.8587610000", \
            "0.2245240000, 0.2301550000, 0.2379190000, 0.2484400000, 0.2622620000, 0.2802810000, 0.3038950000, 0.3344800000, 0.3752370000, 0.4326630000, 0.5178060000, 0.8625230000", \
            "0.2302620000, 0.2358630000, 0.2436410000, 0.2541380000, 0.2679590000, 0.2859880000, 0.3095930000, 0.3401550000, 0.3809250000, 0.4383450000, 0.5234420000, 0.8680940000", \
            "0.2382780000, 0.2439230000, 0.2517700000, 0.2621820000, 0.2759660000, 0.2940280000, 0.3176570000, 0.3481750000, 0.3889570000, 0.4463770000, 0.5314910000, 0.8761480000", \
            "0.2484320000, 0.2540770000, 0.2618860000, 0.2723290000, 0.2861530000, 0.3041520000, 0.3277730000, 0.3583310000, 0.3990850000, 0.4564760000, 0.5416100000, 0.8865260000", \
            "0.2605410000, 0.2661990000, 0.2739540000, 0.2844460000, 0.2981830000, 0.3162280000, 0.3398350000, 0.3703490000, 0.4111290000, 0.4685580000, 0.5536850000, 0.8984100000", \
            "0.2744280000, 0.2801380000, 0.2878090000, 0.2983060000, 0.3120820000, 0.3301010000, 0.3537030000, 0.3842140000, 0.4250090000, 0.4824210000, 0.5675570000, 0.9122920000", \
            "0.2893010000, 0.2949650000, 0.3027250000, 0.3131910000, 0.3269860000, 0.3450320000, 0.3686500000, 0.3991970000, 0.4399960000, 0.4974020000, 0.5825470000, 0.9273660000", \
            "0.3043100000, 0.3099060000, 0.3177620000, 0.3282550000, 0.3419730000, 0.3599850000, 0.3836380000, 0.4141560000, 0.4549630000, 0.5123520000, 0.5975460000, 0.9422850000", \
            "0.3174900000, 0.3231030000, 0.3308970000, 0.3413870000, 0.3551680000, 0.3731890000, 0.3967950000, 0.4273230000, 0.4681240000, 0.5255540000, 0.6107130000, 0.9554860000", \
            "0.3253580000, 0.3309810000, 0.3387400000, 0.3492710000, 0.3630510000, 0.3810460000, 0.4046370000, 0.4351770000, 0.4759990000, 0.5334360000, 0.6186280000, 0.9635330000");
        }
        fall_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008131759, 0.0013225100, 0.0021508617, 0.0034980500, 0.0056890529, 0.0092523900, 0.0150476232, 0.0244727000, 0.0398011935, 0.0647307000, 0.1712140000");
          values ("0.0353526000, 0.0387272000, 0.0431839000, 0.0492256000, 0.0576233000, 0.0692161000, 0.0850196000, 0.1078270000, 0.1429440000, 0.2005180000, 0.2974570000, 0.7351950000", \
            "0.0353467000, 0.0386953000, 0.0431813000, 0.0492281000, 0.0576823000, 0.0691638000, 0.0850183000, 0.1078360000, 0.1429400000, 0.2005220000, 0.2974570000, 0.7350110000", \
            "0.0353545000, 0.0387185000, 0.0431893000, 0.0492381000, 0.0576378000, 0.0692246000, 0.0850181000, 0.1078350000, 0.1429480000, 0.2005120000, 0.2974570000, 0.7350300000", \
            "0.0353621000, 0.0387226000, 0.0431768000, 0.0492323000, 0.0575698000, 0.0692126000, 0.0850217000, 0.1078340000, 0.1429530000, 0.2005250000, 0.2974550000, 0.7350590000", \
            "0.0353705000, 0.0386899000, 0.0431571000, 0.0492433000, 0.0577190000, 0.0692143000, 0.0850221000, 0.1078330000, 0.1429580000, 0.2005440000, 0.2973900000, 0.7351630000", \
            "0.0353384000, 0.0386813000, 0.0431807000, 0.0492380000, 0.0576936000, 0.0691850000, 0.0850122000, 0.1078330000, 0.1429370000, 0.2004690000, 0.2974370000, 0.7352010000", \
            "0.0353005000, 0.0386609000, 0.0431510000, 0.0492291000, 0.0576849000, 0.0691946000, 0.0849745000, 0.1078280000, 0.1429340000, 0.2005020000, 0.2973880000, 0.7351860000", \
            "0.0353443000, 0.0386323000, 0.0431480000, 0.0491823000, 0.0576679000, 0.0691673000, 0.0849686000, 0.1078430000, 0.1429480000, 0.2005320000, 0.2974560000, 0.7349930000", \
            "0.0353637000, 0.0386969000, 0.0431922000, 0.0492579000, 0.0577254000, 0.0692544000, 0.0850256000, 0.1078550000, 0.1429400000, 0.2005430000, 0.2974540000, 0.7350300000", \
            "0.0353693000, 0.0387840000, 0.0432704000, 0.0493337000, 0.0577692000, 0.0692997000, 0.0851098000, 0.1079290000, 0.1430070000, 0.2005860000, 0.2974770000, 0.7351600000", \
            "0.0353877000, 0.0386278000, 0.0432439000, 0.0492871000, 0.0578185000, 0.0692660000, 0.0850972000, 0.1079450000, 0.1430270000, 0.2006010000, 0.2974980000, 0.7352620000", \
            "0.0354514000, 0.0386978000, 0.0432898000, 0.0493671000, 0.0578071000, 0.0693519000, 0.0851328000, 0.1079660000, 0.1430220000, 0.2005350000, 0.2975200000, 0.7351440000", \
            "0.0355307000, 0.0387105000, 0.0433660000, 0.0493350000, 0.0579012000, 0.0693895000, 0.0852090000, 0.1080320000, 0.1430910000, 0.2005850000, 0.2975490000, 0.7352340000");
        }
      }
    }
  }
}
