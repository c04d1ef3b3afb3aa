/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__dlclkp_4 --corner tt_025C_1v80 on 8 workers at commit 5c544413c9c3 with uncommitted changes; inputs sha256 753fbb14e951501e36c9546e854f8ba7a821f4dc121dc7e25f9c0e32b502fd65 (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt, ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib, area from the kit's LEF. */
library ("gipicap_tt_025C_1v80_sky130_fd_sc_hd__dlclkp_4") {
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
  lu_table_template ("delay_CLK_GCLK_combinational") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.1859455765, 0.2291167424, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
    index_2 ("0.0005000000, 0.0006672084, 0.0008903342, 0.0011880770, 0.0015853900, 0.0028230615, 0.0050269500, 0.0089513444, 0.0159394000, 0.0283828056, 0.0505404000, 0.0899958372, 0.1602530000, 0.2853577341, 0.5081280000");
  }
  cell ("sky130_fd_sc_hd__dlclkp_4") {
    area : 21.2704000000;
    clock_gating_integrated_cell : "latch_posedge";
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
      clock_gate_clock_pin : "true";
      capacitance : 0.0033304050;
      rise_capacitance : 0.0033304200;
      fall_capacitance : 0.0033303900;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE") {
      direction : "input";
      clock_gate_enable_pin : "true";
      capacitance : 0.0012737050;
      rise_capacitance : 0.0012737100;
      fall_capacitance : 0.0012737000;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GCLK") {
      direction : "output";
      clock_gate_out_pin : "true";
      state_function : "(CLK*M0)";
      max_capacitance : 0.5081280000;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_CLK_GCLK_combinational") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.1859455765, 0.2291167424, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0006672084, 0.0008903342, 0.0011880770, 0.0015853900, 0.0028230615, 0.0050269500, 0.0089513444, 0.0159394000, 0.0283828056, 0.0505404000, 0.0899958372, 0.1602530000, 0.2853577341, 0.5081280000");
          values ("0.0886260000, 0.0893852000, 0.0903525000, 0.0916065000, 0.0931819000, 0.0976364000, 0.1044870000, 0.1149050000, 0.1309400000, 0.1564670000, 0.1989510000, 0.2726220000, 0.4024710000, 0.6330970000, 1.0430900000", \
            "0.0925104000, 0.0932674000, 0.0942423000, 0.0954868000, 0.0970632000, 0.1015200000, 0.1083660000, 0.1187860000, 0.1348220000, 0.1603550000, 0.2028370000, 0.2764050000, 0.4065880000, 0.6373080000, 1.0471900000", \
            "0.1006920000, 0.1014520000, 0.1024250000, 0.1036780000, 0.1052510000, 0.1097060000, 0.1165520000, 0.1269680000, 0.1429980000, 0.1685090000, 0.2110060000, 0.2846840000, 0.4145870000, 0.6455260000, 1.0551900000", \
            "0.1198680000, 0.1206300000, 0.1216110000, 0.1228590000, 0.1244350000, 0.1288840000, 0.1357210000, 0.1461180000, 0.1621100000, 0.1875630000, 0.2300300000, 0.3036180000, 0.4338220000, 0.6643460000, 1.0745000000", \
            "0.1358160000, 0.1366200000, 0.1376390000, 0.1389370000, 0.1405720000, 0.1451730000, 0.1521920000, 0.1627580000, 0.1788590000, 0.2043500000, 0.2467950000, 0.3204550000, 0.4502880000, 0.6812760000, 1.0913200000", \
            "0.1453350000, 0.1461390000, 0.1471910000, 0.1485310000, 0.1502040000, 0.1549160000, 0.1620670000, 0.1728050000, 0.1891050000, 0.2147500000, 0.2572080000, 0.3308600000, 0.4608720000, 0.6917320000, 1.1016300000", \
            "0.1558000000, 0.1566500000, 0.1577340000, 0.1591040000, 0.1608440000, 0.1656900000, 0.1730120000, 0.1839480000, 0.2004510000, 0.2262880000, 0.2689090000, 0.3425050000, 0.4724530000, 0.7034190000, 1.1134700000", \
            "0.1792370000, 0.1801350000, 0.1813330000, 0.1828340000, 0.1847050000, 0.1899340000, 0.1977210000, 0.2092000000, 0.2262430000, 0.2525400000, 0.2953980000, 0.3691550000, 0.4991300000, 0.7303840000, 1.1401700000", \
            "0.2042890000, 0.2053260000, 0.2066770000, 0.2083680000, 0.2104810000, 0.2163220000, 0.2248990000, 0.2372500000, 0.2551450000, 0.2821290000, 0.3254050000, 0.3992000000, 0.5292590000, 0.7603510000, 1.1704100000", \
            "0.2281900000, 0.2293370000, 0.2309090000, 0.2328480000, 0.2352430000, 0.2419680000, 0.2517290000, 0.2655130000, 0.2848110000, 0.3129470000, 0.3569350000, 0.4309230000, 0.5610070000, 0.7917820000, 1.2018900000", \
            "0.2464470000, 0.2477510000, 0.2495120000, 0.2516770000, 0.2545070000, 0.2621950000, 0.2735410000, 0.2894190000, 0.3110890000, 0.3412120000, 0.3864450000, 0.4607690000, 0.5905900000, 0.8216190000, 1.2316200000");
        }
        rise_transition ("delay_CLK_GCLK_combinational") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.1859455765, 0.2291167424, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0006672084, 0.0008903342, 0.0011880770, 0.0015853900, 0.0028230615, 0.0050269500, 0.0089513444, 0.0159394000, 0.0283828056, 0.0505404000, 0.0899958372, 0.1602530000, 0.2853577341, 0.5081280000");
          values ("0.0187101000, 0.0192607000, 0.0199303000, 0.0208020000, 0.0220673000, 0.0255565000, 0.0313788000, 0.0412135000, 0.0583099000, 0.0889672000, 0.1450600000, 0.2473100000, 0.4312210000, 0.7597200000, 1.3439700000", \
            "0.0186456000, 0.0192447000, 0.0199165000, 0.0208037000, 0.0219908000, 0.0255094000, 0.0313907000, 0.0412214000, 0.0582474000, 0.0889556000, 0.1450590000, 0.2469540000, 0.4311080000, 0.7601990000, 1.3432100000", \
            "0.0186865000, 0.0191918000, 0.0199352000, 0.0208260000, 0.0220563000, 0.0255642000, 0.0313852000, 0.0412143000, 0.0582583000, 0.0889746000, 0.1450180000, 0.2469400000, 0.4313470000, 0.7600980000, 1.3442900000", \
            "0.0189069000, 0.0193689000, 0.0201021000, 0.0210267000, 0.0222140000, 0.0256763000, 0.0314834000, 0.0413352000, 0.0583468000, 0.0889737000, 0.1450290000, 0.2468910000, 0.4310490000, 0.7601960000, 1.3440000000", \
            "0.0200915000, 0.0205808000, 0.0212404000, 0.0221992000, 0.0233613000, 0.0268038000, 0.0325603000, 0.0422380000, 0.0589861000, 0.0893953000, 0.1451560000, 0.2473280000, 0.4310040000, 0.7592810000, 1.3441400000", \
            "0.0208031000, 0.0213737000, 0.0220589000, 0.0229917000, 0.0241445000, 0.0276815000, 0.0334163000, 0.0430765000, 0.0597413000, 0.0899378000, 0.1455080000, 0.2470510000, 0.4314160000, 0.7591960000, 1.3440300000", \
            "0.0219150000, 0.0224286000, 0.0230708000, 0.0240178000, 0.0252127000, 0.0286305000, 0.0344298000, 0.0440456000, 0.0607102000, 0.0907115000, 0.1457980000, 0.2472820000, 0.4313100000, 0.7592070000, 1.3441800000", \
            "0.0247177000, 0.0253323000, 0.0260412000, 0.0268893000, 0.0281780000, 0.0316290000, 0.0373604000, 0.0467326000, 0.0631084000, 0.0925965000, 0.1472270000, 0.2482160000, 0.4318220000, 0.7597230000, 1.3437800000", \
            "0.0292210000, 0.0297866000, 0.0305535000, 0.0314849000, 0.0327516000, 0.0362639000, 0.0419440000, 0.0510546000, 0.0668133000, 0.0955588000, 0.1490430000, 0.2491260000, 0.4320980000, 0.7606060000, 1.3440200000", \
            "0.0350710000, 0.0357266000, 0.0366402000, 0.0377367000, 0.0391206000, 0.0429892000, 0.0488584000, 0.0578055000, 0.0727851000, 0.1002230000, 0.1522980000, 0.2509190000, 0.4328940000, 0.7597210000, 1.3445400000", \
            "0.0425515000, 0.0432988000, 0.0442558000, 0.0455494000, 0.0471134000, 0.0515471000, 0.0582016000, 0.0677711000, 0.0822866000, 0.1078270000, 0.1574470000, 0.2537270000, 0.4339590000, 0.7602970000, 1.3447500000");
        }
        cell_fall ("delay_CLK_GCLK_combinational") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.1859455765, 0.2291167424, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0006672084, 0.0008903342, 0.0011880770, 0.0015853900, 0.0028230615, 0.0050269500, 0.0089513444, 0.0159394000, 0.0283828056, 0.0505404000, 0.0899958372, 0.1602530000, 0.2853577341, 0.5081280000");
          values ("0.1012160000, 0.1018650000, 0.1026720000, 0.1037060000, 0.1050290000, 0.1086210000, 0.1139430000, 0.1215230000, 0.1321500000, 0.1472700000, 0.1695880000, 0.2044490000, 0.2623940000, 0.3633800000, 0.5422120000", \
            "0.1069260000, 0.1075430000, 0.1083560000, 0.1094020000, 0.1107100000, 0.1143170000, 0.1196410000, 0.1272240000, 0.1378490000, 0.1529620000, 0.1752960000, 0.2101500000, 0.2681030000, 0.3690920000, 0.5479360000", \
            "0.1204520000, 0.1210760000, 0.1218930000, 0.1229230000, 0.1242580000, 0.1278330000, 0.1331580000, 0.1407270000, 0.1513500000, 0.1664770000, 0.1888000000, 0.2236750000, 0.2815960000, 0.3826350000, 0.5615560000", \
            "0.1524090000, 0.1530490000, 0.1538540000, 0.1548800000, 0.1561930000, 0.1598050000, 0.1650980000, 0.1726530000, 0.1832490000, 0.1983400000, 0.2206810000, 0.2555720000, 0.3135320000, 0.4145350000, 0.5934920000", \
            "0.1820650000, 0.1826940000, 0.1834910000, 0.1845340000, 0.1858160000, 0.1894170000, 0.1947030000, 0.2022530000, 0.2128200000, 0.2279070000, 0.2502710000, 0.2851820000, 0.3431730000, 0.4442220000, 0.6233030000", \
            "0.2021170000, 0.2027420000, 0.2035480000, 0.2045870000, 0.2058830000, 0.2094840000, 0.2147550000, 0.2223290000, 0.2328800000, 0.2480000000, 0.2703770000, 0.3053090000, 0.3633120000, 0.4643820000, 0.6435090000", \
            "0.2255190000, 0.2261940000, 0.2270640000, 0.2281570000, 0.2294880000, 0.2332900000, 0.2387700000, 0.2464500000, 0.2571680000, 0.2723500000, 0.2947870000, 0.3297380000, 0.3877510000, 0.4888190000, 0.6677120000", \
            "0.2819650000, 0.2827900000, 0.2837740000, 0.2849970000, 0.2865780000, 0.2908470000, 0.2971240000, 0.3058290000, 0.3176670000, 0.3338590000, 0.3570990000, 0.3924790000, 0.4506160000, 0.5515560000, 0.7307800000", \
            "0.3539930000, 0.3549080000, 0.3559860000, 0.3574210000, 0.3592400000, 0.3641270000, 0.3713830000, 0.3814040000, 0.3949680000, 0.4129290000, 0.4377190000, 0.4744230000, 0.5333320000, 0.6343310000, 0.8132100000", \
            "0.4457490000, 0.4467200000, 0.4480200000, 0.4495860000, 0.4516390000, 0.4573310000, 0.4657540000, 0.4773990000, 0.4930790000, 0.5136110000, 0.5409620000, 0.5796170000, 0.6396290000, 0.7410810000, 0.9200080000", \
            "0.5629030000, 0.5640230000, 0.5655220000, 0.5673350000, 0.5697120000, 0.5761850000, 0.5858660000, 0.5994210000, 0.6177020000, 0.6415610000, 0.6726180000, 0.7145010000, 0.7765110000, 0.8784600000, 1.0573400000");
        }
        fall_transition ("delay_CLK_GCLK_combinational") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.1859455765, 0.2291167424, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0006672084, 0.0008903342, 0.0011880770, 0.0015853900, 0.0028230615, 0.0050269500, 0.0089513444, 0.0159394000, 0.0283828056, 0.0505404000, 0.0899958372, 0.1602530000, 0.2853577341, 0.5081280000");
          values ("0.0181561000, 0.0185009000, 0.0189864000, 0.0195261000, 0.0202678000, 0.0222712000, 0.0253061000, 0.0299086000, 0.0372593000, 0.0495211000, 0.0708158000, 0.1092220000, 0.1799750000, 0.3099320000, 0.5445030000", \
            "0.0181627000, 0.0185292000, 0.0189866000, 0.0195369000, 0.0202749000, 0.0222701000, 0.0253109000, 0.0298952000, 0.0372373000, 0.0495301000, 0.0708138000, 0.1092070000, 0.1799830000, 0.3099060000, 0.5444880000", \
            "0.0181709000, 0.0185188000, 0.0189877000, 0.0195177000, 0.0202717000, 0.0222906000, 0.0253103000, 0.0299134000, 0.0372251000, 0.0495232000, 0.0708479000, 0.1092210000, 0.1799700000, 0.3099190000, 0.5445830000", \
            "0.0181594000, 0.0185321000, 0.0189877000, 0.0195320000, 0.0202679000, 0.0222776000, 0.0253357000, 0.0299481000, 0.0372838000, 0.0495610000, 0.0708648000, 0.1092150000, 0.1800210000, 0.3099630000, 0.5445050000", \
            "0.0182123000, 0.0185668000, 0.0189934000, 0.0195932000, 0.0203121000, 0.0223207000, 0.0253893000, 0.0300332000, 0.0374190000, 0.0496628000, 0.0709276000, 0.1092410000, 0.1799970000, 0.3099480000, 0.5445030000", \
            "0.0185807000, 0.0189539000, 0.0194000000, 0.0199637000, 0.0206658000, 0.0226618000, 0.0256650000, 0.0303015000, 0.0376267000, 0.0497833000, 0.0710206000, 0.1093050000, 0.1800030000, 0.3099630000, 0.5444710000", \
            "0.0202581000, 0.0205851000, 0.0210592000, 0.0216188000, 0.0222815000, 0.0242006000, 0.0270382000, 0.0313808000, 0.0383586000, 0.0503291000, 0.0713357000, 0.1095060000, 0.1801090000, 0.3099710000, 0.5445880000", \
            "0.0248271000, 0.0251867000, 0.0256530000, 0.0262854000, 0.0270600000, 0.0291361000, 0.0322035000, 0.0366420000, 0.0434162000, 0.0545568000, 0.0744201000, 0.1113450000, 0.1809190000, 0.3101640000, 0.5446450000", \
            "0.0307765000, 0.0311364000, 0.0316821000, 0.0324210000, 0.0332567000, 0.0356547000, 0.0391185000, 0.0438867000, 0.0509849000, 0.0618054000, 0.0804888000, 0.1159810000, 0.1837290000, 0.3114690000, 0.5448930000", \
            "0.0384910000, 0.0389521000, 0.0394833000, 0.0403125000, 0.0412606000, 0.0439616000, 0.0479313000, 0.0535242000, 0.0609032000, 0.0720982000, 0.0900597000, 0.1233070000, 0.1884980000, 0.3139770000, 0.5460320000", \
            "0.0484090000, 0.0488643000, 0.0494625000, 0.0502624000, 0.0513976000, 0.0544625000, 0.0590268000, 0.0654430000, 0.0740049000, 0.0857286000, 0.1034550000, 0.1348290000, 0.1961070000, 0.3178920000, 0.5478840000");
        }
      }
    }
    pin ("M0") {
      direction : "internal";
      internal_node : "M0";
    }
    statetable ("CLK GATE", "M0") {
      table : "L L : - : L,L H : - : H,H - : - : N";
    }
  }
}
