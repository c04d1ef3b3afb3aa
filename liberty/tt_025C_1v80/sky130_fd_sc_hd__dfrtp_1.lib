/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__dfrtp_1 --corner tt_025C_1v80 on 8 workers at commit 0716e6046a0b; inputs sha256 74597350af36699eb20c6df053233609da7d6173280e56033c9ed564b704c5de (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt (the files that define sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8), ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib, area from the kit's LEF. */
library ("gipicap_tt_025C_1v80_sky130_fd_sc_hd__dfrtp_1") {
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
    index_2 ("0.0005000000, 0.0008146103, 0.0013271800, 0.0021622680, 0.0035228100, 0.0057394392, 0.0093508200, 0.0152345362, 0.0248204000, 0.0404379465, 0.0658824000, 0.1748760000");
  }
  lu_table_template ("delay_RESET_B_Q_clear") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2291167424, 0.2823110000, 0.3478549811, 0.4286162702, 0.6507430000, 0.9879850707, 1.2173650258, 1.5000000000");
    index_2 ("0.0005000000, 0.0008146103, 0.0013271800, 0.0021622680, 0.0035228100, 0.0044965491, 0.0057394392, 0.0073258762, 0.0093508200, 0.0119354684, 0.0152345362, 0.0248204000, 0.0404379465, 0.0658824000, 0.1748760000");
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
      capacitance : 0.0013311750;
      rise_capacitance : 0.0013311800;
      fall_capacitance : 0.0013311700;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0010901700;
      rise_capacitance : 0.0010901800;
      fall_capacitance : 0.0010901600;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.0018659300;
      rise_capacitance : 0.0018659900;
      fall_capacitance : 0.0018658700;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.1421452350;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008146103, 0.0013271800, 0.0021622680, 0.0035228100, 0.0057394392, 0.0093508200, 0.0152345362, 0.0248204000, 0.0404379465, 0.0658824000, 0.1748760000");
          values ("0.1629750000, 0.1667880000, 0.1723700000, 0.1804800000, 0.1923560000, 0.2102250000, 0.2379190000, 0.2820420000, 0.3532670000, 0.4687220000, 0.6560750000, 1.4584400000", \
            "0.1675940000, 0.1714230000, 0.1770090000, 0.1851170000, 0.1970010000, 0.2148500000, 0.2425570000, 0.2866860000, 0.3579040000, 0.4734050000, 0.6608910000, 1.4629000000", \
            "0.1782350000, 0.1820260000, 0.1876370000, 0.1957620000, 0.2076200000, 0.2254830000, 0.2532040000, 0.2973140000, 0.3685380000, 0.4839850000, 0.6712450000, 1.4736700000", \
            "0.1986290000, 0.2024810000, 0.2080600000, 0.2161800000, 0.2280510000, 0.2459190000, 0.2736390000, 0.3177260000, 0.3889780000, 0.5044510000, 0.6919100000, 1.4940100000", \
            "0.2267920000, 0.2306030000, 0.2361670000, 0.2443030000, 0.2561910000, 0.2740410000, 0.3017480000, 0.3459200000, 0.4170680000, 0.5325790000, 0.7201970000, 1.5221800000", \
            "0.2429070000, 0.2467630000, 0.2523350000, 0.2604700000, 0.2723350000, 0.2902010000, 0.3179360000, 0.3619980000, 0.4332810000, 0.5485380000, 0.7360180000, 1.5385100000", \
            "0.2591100000, 0.2629480000, 0.2685250000, 0.2766330000, 0.2885240000, 0.3064060000, 0.3341080000, 0.3782370000, 0.4494750000, 0.5645890000, 0.7525500000, 1.5547100000", \
            "0.2730340000, 0.2768510000, 0.2824420000, 0.2905650000, 0.3024490000, 0.3202940000, 0.3480450000, 0.3921260000, 0.4633820000, 0.5788830000, 0.7661200000, 1.5684400000", \
            "0.2805000000, 0.2843470000, 0.2899530000, 0.2980560000, 0.3099400000, 0.3278150000, 0.3555250000, 0.3996200000, 0.4707630000, 0.5863400000, 0.7737410000, 1.5761300000");
        }
        rise_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008146103, 0.0013271800, 0.0021622680, 0.0035228100, 0.0057394392, 0.0093508200, 0.0152345362, 0.0248204000, 0.0404379465, 0.0658824000, 0.1748760000");
          values ("0.0191975000, 0.0226110000, 0.0278022000, 0.0360633000, 0.0493319000, 0.0711845000, 0.1078020000, 0.1687350000, 0.2689960000, 0.4330220000, 0.7004280000, 1.8420800000", \
            "0.0192111000, 0.0226101000, 0.0278243000, 0.0360500000, 0.0493407000, 0.0712112000, 0.1078120000, 0.1687350000, 0.2689690000, 0.4329750000, 0.6994300000, 1.8429200000", \
            "0.0191908000, 0.0226046000, 0.0277884000, 0.0360763000, 0.0492774000, 0.0712326000, 0.1077380000, 0.1687360000, 0.2689870000, 0.4330100000, 0.7003420000, 1.8423100000", \
            "0.0190861000, 0.0226145000, 0.0277907000, 0.0360149000, 0.0493508000, 0.0712439000, 0.1077740000, 0.1687350000, 0.2689710000, 0.4329670000, 0.7004740000, 1.8428800000", \
            "0.0191444000, 0.0225907000, 0.0277778000, 0.0360435000, 0.0492856000, 0.0712474000, 0.1078590000, 0.1687090000, 0.2685690000, 0.4324480000, 0.7003890000, 1.8431800000", \
            "0.0191359000, 0.0226236000, 0.0278515000, 0.0360289000, 0.0493054000, 0.0712494000, 0.1078730000, 0.1686820000, 0.2689950000, 0.4327380000, 0.7002800000, 1.8428300000", \
            "0.0191124000, 0.0226307000, 0.0277912000, 0.0360765000, 0.0493655000, 0.0712457000, 0.1077710000, 0.1687420000, 0.2691370000, 0.4329600000, 0.6994120000, 1.8421000000", \
            "0.0192446000, 0.0226549000, 0.0278532000, 0.0360818000, 0.0493876000, 0.0712635000, 0.1077440000, 0.1687450000, 0.2690080000, 0.4321890000, 0.7003040000, 1.8430600000", \
            "0.0191705000, 0.0226527000, 0.0279280000, 0.0360834000, 0.0493554000, 0.0712591000, 0.1078610000, 0.1687570000, 0.2686870000, 0.4324390000, 0.7000820000, 1.8430700000");
        }
        cell_fall ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008146103, 0.0013271800, 0.0021622680, 0.0035228100, 0.0057394392, 0.0093508200, 0.0152345362, 0.0248204000, 0.0404379465, 0.0658824000, 0.1748760000");
          values ("0.1816770000, 0.1851450000, 0.1898910000, 0.1963100000, 0.2048820000, 0.2163410000, 0.2320980000, 0.2544680000, 0.2876060000, 0.3388860000, 0.4209550000, 0.7713840000", \
            "0.1862780000, 0.1897470000, 0.1944990000, 0.2009160000, 0.2094670000, 0.2209460000, 0.2367070000, 0.2590770000, 0.2921970000, 0.3435350000, 0.4255390000, 0.7760330000", \
            "0.1970560000, 0.2005160000, 0.2052730000, 0.2116620000, 0.2202580000, 0.2317160000, 0.2474760000, 0.2698450000, 0.3029620000, 0.3542350000, 0.4362700000, 0.7867910000", \
            "0.2168000000, 0.2202740000, 0.2250070000, 0.2313870000, 0.2399880000, 0.2514670000, 0.2671920000, 0.2895850000, 0.3226940000, 0.3739830000, 0.4561040000, 0.8062950000", \
            "0.2430140000, 0.2465310000, 0.2513200000, 0.2576980000, 0.2662550000, 0.2777120000, 0.2935010000, 0.3158510000, 0.3490030000, 0.4002940000, 0.4823460000, 0.8328370000", \
            "0.2576570000, 0.2611530000, 0.2659120000, 0.2723180000, 0.2808900000, 0.2923780000, 0.3081170000, 0.3304510000, 0.3636040000, 0.4149080000, 0.4970180000, 0.8471890000", \
            "0.2716490000, 0.2751500000, 0.2798930000, 0.2863060000, 0.2948670000, 0.3063230000, 0.3221290000, 0.3444540000, 0.3775550000, 0.4288600000, 0.5110340000, 0.8613250000", \
            "0.2822500000, 0.2857010000, 0.2904830000, 0.2968710000, 0.3054490000, 0.3169280000, 0.3326910000, 0.3550430000, 0.3881770000, 0.4395030000, 0.5215210000, 0.8716940000", \
            "0.2846890000, 0.2881630000, 0.2929300000, 0.2993660000, 0.3079080000, 0.3193940000, 0.3351430000, 0.3575090000, 0.3906560000, 0.4419630000, 0.5240580000, 0.8743000000");
        }
        fall_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008146103, 0.0013271800, 0.0021622680, 0.0035228100, 0.0057394392, 0.0093508200, 0.0152345362, 0.0248204000, 0.0404379465, 0.0658824000, 0.1748760000");
          values ("0.0186087000, 0.0205994000, 0.0233121000, 0.0272783000, 0.0331657000, 0.0422717000, 0.0564063000, 0.0791260000, 0.1166990000, 0.1797050000, 0.2851620000, 0.7447050000", \
            "0.0186133000, 0.0205430000, 0.0233098000, 0.0272741000, 0.0332137000, 0.0422606000, 0.0564313000, 0.0791289000, 0.1166930000, 0.1797180000, 0.2851440000, 0.7446820000", \
            "0.0186115000, 0.0206032000, 0.0233099000, 0.0272764000, 0.0331895000, 0.0422710000, 0.0564195000, 0.0791273000, 0.1167030000, 0.1797280000, 0.2851460000, 0.7446890000", \
            "0.0186188000, 0.0205872000, 0.0233159000, 0.0272704000, 0.0331869000, 0.0422725000, 0.0564430000, 0.0791677000, 0.1166960000, 0.1797050000, 0.2851660000, 0.7445360000", \
            "0.0186326000, 0.0205592000, 0.0233361000, 0.0272922000, 0.0332183000, 0.0422325000, 0.0564130000, 0.0791776000, 0.1166950000, 0.1797010000, 0.2851190000, 0.7446510000", \
            "0.0186255000, 0.0206014000, 0.0233358000, 0.0272655000, 0.0331739000, 0.0422790000, 0.0564146000, 0.0791319000, 0.1167300000, 0.1797270000, 0.2851190000, 0.7446350000", \
            "0.0186375000, 0.0206037000, 0.0233286000, 0.0272881000, 0.0331908000, 0.0422724000, 0.0564196000, 0.0791350000, 0.1167090000, 0.1796990000, 0.2851140000, 0.7445720000", \
            "0.0186400000, 0.0206185000, 0.0233556000, 0.0272867000, 0.0332032000, 0.0422629000, 0.0564164000, 0.0791286000, 0.1167070000, 0.1797250000, 0.2851310000, 0.7446170000", \
            "0.0186522000, 0.0206283000, 0.0233662000, 0.0272885000, 0.0332401000, 0.0422722000, 0.0564281000, 0.0791312000, 0.1167110000, 0.1797210000, 0.2851440000, 0.7445200000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        cell_fall ("delay_RESET_B_Q_clear") {
          index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2291167424, 0.2823110000, 0.3478549811, 0.4286162702, 0.6507430000, 0.9879850707, 1.2173650258, 1.5000000000");
          index_2 ("0.0005000000, 0.0008146103, 0.0013271800, 0.0021622680, 0.0035228100, 0.0044965491, 0.0057394392, 0.0073258762, 0.0093508200, 0.0119354684, 0.0152345362, 0.0248204000, 0.0404379465, 0.0658824000, 0.1748760000");
          values ("0.1048240000, 0.1086290000, 0.1138620000, 0.1209040000, 0.1302040000, 0.1360070000, 0.1428400000, 0.1507690000, 0.1597200000, 0.1699550000, 0.1818560000, 0.2138210000, 0.2656440000, 0.3482140000, 0.6979270000", \
            "0.1069140000, 0.1107110000, 0.1159500000, 0.1229940000, 0.1323070000, 0.1381230000, 0.1449520000, 0.1528750000, 0.1618380000, 0.1720750000, 0.1839660000, 0.2159410000, 0.2677690000, 0.3503190000, 0.7000810000", \
            "0.1102840000, 0.1140820000, 0.1193010000, 0.1263490000, 0.1356480000, 0.1414430000, 0.1482940000, 0.1562230000, 0.1651810000, 0.1754050000, 0.1873030000, 0.2192760000, 0.2711450000, 0.3536880000, 0.7033580000", \
            "0.1155430000, 0.1192900000, 0.1245480000, 0.1315700000, 0.1408830000, 0.1466880000, 0.1535130000, 0.1614520000, 0.1703930000, 0.1806430000, 0.1925350000, 0.2245130000, 0.2764010000, 0.3589140000, 0.7086440000", \
            "0.1237240000, 0.1274630000, 0.1327440000, 0.1397500000, 0.1490410000, 0.1548500000, 0.1616750000, 0.1695920000, 0.1785630000, 0.1887870000, 0.2006960000, 0.2326600000, 0.2845830000, 0.3670600000, 0.7168570000", \
            "0.1364460000, 0.1402240000, 0.1454450000, 0.1524180000, 0.1617290000, 0.1675280000, 0.1743500000, 0.1822760000, 0.1912180000, 0.2014540000, 0.2133570000, 0.2453240000, 0.2973600000, 0.3797030000, 0.7294390000", \
            "0.1561150000, 0.1598810000, 0.1650750000, 0.1720660000, 0.1813180000, 0.1871110000, 0.1939410000, 0.2018390000, 0.2107690000, 0.2210170000, 0.2329430000, 0.2649010000, 0.3170250000, 0.3992470000, 0.7491480000", \
            "0.1862960000, 0.1900260000, 0.1952100000, 0.2021310000, 0.2113380000, 0.2171160000, 0.2239430000, 0.2318400000, 0.2407800000, 0.2510230000, 0.2629320000, 0.2949210000, 0.3471520000, 0.4291850000, 0.7791550000", \
            "0.2067070000, 0.2103980000, 0.2155840000, 0.2225000000, 0.2316950000, 0.2374920000, 0.2443070000, 0.2522240000, 0.2611520000, 0.2713910000, 0.2832730000, 0.3152730000, 0.3675650000, 0.4494820000, 0.7995520000", \
            "0.2306750000, 0.2346010000, 0.2399460000, 0.2469790000, 0.2562770000, 0.2621000000, 0.2689290000, 0.2768700000, 0.2858070000, 0.2960280000, 0.3079370000, 0.3399240000, 0.3922690000, 0.4740950000, 0.8241270000", \
            "0.2579090000, 0.2620620000, 0.2677810000, 0.2752510000, 0.2850010000, 0.2910170000, 0.2980360000, 0.3060550000, 0.3150710000, 0.3252720000, 0.3371680000, 0.3691250000, 0.4215040000, 0.5032370000, 0.8533410000", \
            "0.2887450000, 0.2932090000, 0.2993550000, 0.3072650000, 0.3175970000, 0.3239280000, 0.3312520000, 0.3395520000, 0.3486990000, 0.3590360000, 0.3709520000, 0.4029120000, 0.4553630000, 0.5370360000, 0.8870800000", \
            "0.3629270000, 0.3681640000, 0.3751630000, 0.3844030000, 0.3962120000, 0.4033970000, 0.4116320000, 0.4205900000, 0.4301760000, 0.4407170000, 0.4527840000, 0.4859490000, 0.5380800000, 0.6196290000, 0.9695680000", \
            "0.4578160000, 0.4638740000, 0.4720820000, 0.4827300000, 0.4964970000, 0.5048280000, 0.5142930000, 0.5242640000, 0.5343500000, 0.5451700000, 0.5573610000, 0.5925350000, 0.6442610000, 0.7257770000, 1.0755700000", \
            "0.5149040000, 0.5213600000, 0.5302580000, 0.5417640000, 0.5566190000, 0.5656400000, 0.5758020000, 0.5863790000, 0.5967500000, 0.6077110000, 0.6199680000, 0.6565870000, 0.7082110000, 0.7896180000, 1.1394600000", \
            "0.5796710000, 0.5868060000, 0.5962890000, 0.6086150000, 0.6247020000, 0.6344850000, 0.6454380000, 0.6565600000, 0.6673040000, 0.6783970000, 0.6907300000, 0.7291410000, 0.7807510000, 0.8620730000, 1.2116700000");
        }
        fall_transition ("delay_RESET_B_Q_clear") {
          index_1 ("0.0100000000, 0.0151824240, 0.0230506000, 0.0349963602, 0.0531329000, 0.0806684498, 0.1224740000, 0.1859455765, 0.2291167424, 0.2823110000, 0.3478549811, 0.4286162702, 0.6507430000, 0.9879850707, 1.2173650258, 1.5000000000");
          index_2 ("0.0005000000, 0.0008146103, 0.0013271800, 0.0021622680, 0.0035228100, 0.0044965491, 0.0057394392, 0.0073258762, 0.0093508200, 0.0119354684, 0.0152345362, 0.0248204000, 0.0404379465, 0.0658824000, 0.1748760000");
          values ("0.0204590000, 0.0227198000, 0.0257957000, 0.0301649000, 0.0367207000, 0.0409872000, 0.0458876000, 0.0516101000, 0.0585986000, 0.0674114000, 0.0801670000, 0.1199310000, 0.1827900000, 0.2872170000, 0.7429240000", \
            "0.0204600000, 0.0227309000, 0.0258002000, 0.0301641000, 0.0367180000, 0.0409668000, 0.0458997000, 0.0516120000, 0.0585731000, 0.0674079000, 0.0801570000, 0.1199310000, 0.1827870000, 0.2871760000, 0.7430550000", \
            "0.0204520000, 0.0227291000, 0.0258237000, 0.0301461000, 0.0367307000, 0.0409871000, 0.0458940000, 0.0516054000, 0.0586162000, 0.0674117000, 0.0801855000, 0.1199350000, 0.1827770000, 0.2872170000, 0.7430580000", \
            "0.0204416000, 0.0227318000, 0.0258155000, 0.0301500000, 0.0367478000, 0.0409931000, 0.0458910000, 0.0516132000, 0.0585990000, 0.0674128000, 0.0801684000, 0.1199560000, 0.1827700000, 0.2871780000, 0.7430610000", \
            "0.0204291000, 0.0227182000, 0.0257747000, 0.0301342000, 0.0367340000, 0.0409897000, 0.0459016000, 0.0516255000, 0.0585892000, 0.0674114000, 0.0801971000, 0.1199650000, 0.1827310000, 0.2871460000, 0.7431200000", \
            "0.0204112000, 0.0226897000, 0.0257820000, 0.0301334000, 0.0367350000, 0.0409684000, 0.0458912000, 0.0516439000, 0.0586042000, 0.0674145000, 0.0802718000, 0.1199890000, 0.1826800000, 0.2871370000, 0.7430410000", \
            "0.0203863000, 0.0226586000, 0.0257643000, 0.0301116000, 0.0367353000, 0.0410030000, 0.0459171000, 0.0516153000, 0.0586031000, 0.0674095000, 0.0803715000, 0.1200630000, 0.1825850000, 0.2870000000, 0.7429980000", \
            "0.0203718000, 0.0226384000, 0.0257301000, 0.0301050000, 0.0367897000, 0.0410233000, 0.0459227000, 0.0516499000, 0.0585785000, 0.0675044000, 0.0805683000, 0.1200700000, 0.1824330000, 0.2867330000, 0.7430700000", \
            "0.0207200000, 0.0229611000, 0.0259914000, 0.0302559000, 0.0369046000, 0.0411326000, 0.0460379000, 0.0517161000, 0.0586594000, 0.0676512000, 0.0808405000, 0.1200860000, 0.1822520000, 0.2864330000, 0.7430780000", \
            "0.0222858000, 0.0243577000, 0.0272384000, 0.0313537000, 0.0375823000, 0.0417059000, 0.0464604000, 0.0520831000, 0.0588703000, 0.0680668000, 0.0813766000, 0.1201350000, 0.1821670000, 0.2861890000, 0.7430740000", \
            "0.0243926000, 0.0265841000, 0.0294971000, 0.0335535000, 0.0396573000, 0.0435940000, 0.0480092000, 0.0533242000, 0.0598247000, 0.0691377000, 0.0824337000, 0.1204390000, 0.1821260000, 0.2858140000, 0.7430730000", \
            "0.0268387000, 0.0291343000, 0.0321268000, 0.0362882000, 0.0424263000, 0.0462642000, 0.0503629000, 0.0554097000, 0.0615549000, 0.0712306000, 0.0843965000, 0.1212730000, 0.1822500000, 0.2854220000, 0.7431490000", \
            "0.0327544000, 0.0353911000, 0.0387831000, 0.0432051000, 0.0496612000, 0.0532391000, 0.0568379000, 0.0610753000, 0.0675040000, 0.0772656000, 0.0897819000, 0.1243640000, 0.1836400000, 0.2851340000, 0.7431280000", \
            "0.0402588000, 0.0433220000, 0.0472567000, 0.0524142000, 0.0592908000, 0.0625182000, 0.0654140000, 0.0691924000, 0.0765185000, 0.0859534000, 0.0970590000, 0.1285780000, 0.1854920000, 0.2854350000, 0.7431920000", \
            "0.0448464000, 0.0480512000, 0.0520379000, 0.0577606000, 0.0649630000, 0.0680780000, 0.0706027000, 0.0748750000, 0.0824098000, 0.0913999000, 0.1016360000, 0.1313950000, 0.1866230000, 0.2855920000, 0.7433430000", \
            "0.0498107000, 0.0532308000, 0.0575154000, 0.0636219000, 0.0711932000, 0.0740962000, 0.0762054000, 0.0815644000, 0.0892423000, 0.0975104000, 0.1069200000, 0.1348510000, 0.1879210000, 0.2857880000, 0.7436350000");
        }
      }
    }
  }
}
