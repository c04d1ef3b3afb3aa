/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__dlclkp_4 --corner tt_025C_1v80 on 8 workers at commit e87cad18d24a; inputs sha256 581d4bb5b86038fb4038db565dd3b6ccd03abfa433a8df8fe4e11c4a2db5e00d (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt (the files that define sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8), ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib, area from the kit's LEF. */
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
    index_2 ("0.0005000000, 0.0008903342, 0.0011880770, 0.0015853900, 0.0028230615, 0.0050269500, 0.0089513444, 0.0159394000, 0.0283828056, 0.0505404000, 0.0899958372, 0.1602530000, 0.2853577341, 0.5081280000");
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
          index_2 ("0.0005000000, 0.0008903342, 0.0011880770, 0.0015853900, 0.0028230615, 0.0050269500, 0.0089513444, 0.0159394000, 0.0283828056, 0.0505404000, 0.0899958372, 0.1602530000, 0.2853577341, 0.5081280000");
          values ("0.0886260000, 0.0903525000, 0.0916065000, 0.0931819000, 0.0976364000, 0.1044870000, 0.1149050000, 0.1309400000, 0.1564670000, 0.1989510000, 0.2726220000, 0.4024710000, 0.6330970000, 1.0430900000", \
            "0.0925104000, 0.0942423000, 0.0954868000, 0.0970632000, 0.1015200000, 0.1083660000, 0.1187860000, 0.1348220000, 0.1603550000, 0.2028370000, 0.2764050000, 0.4065880000, 0.6373080000, 1.0471900000", \
            "0.1006920000, 0.1024250000, 0.1036780000, 0.1052510000, 0.1097060000, 0.1165520000, 0.1269680000, 0.1429980000, 0.1685090000, 0.2110060000, 0.2846840000, 0.4145870000, 0.6455260000, 1.0551900000", \
            "0.1198680000, 0.1216110000, 0.1228590000, 0.1244350000, 0.1288840000, 0.1357210000, 0.1461180000, 0.1621100000, 0.1875630000, 0.2300300000, 0.3036180000, 0.4338220000, 0.6643460000, 1.0745000000", \
            "0.1358160000, 0.1376390000, 0.1389370000, 0.1405720000, 0.1451730000, 0.1521920000, 0.1627580000, 0.1788590000, 0.2043500000, 0.2467950000, 0.3204550000, 0.4502880000, 0.6812760000, 1.0913200000", \
            "0.1453350000, 0.1471910000, 0.1485310000, 0.1502040000, 0.1549160000, 0.1620670000, 0.1728050000, 0.1891050000, 0.2147500000, 0.2572080000, 0.3308600000, 0.4608720000, 0.6917320000, 1.1016300000", \
            "0.1558000000, 0.1577340000, 0.1591040000, 0.1608440000, 0.1656900000, 0.1730120000, 0.1839480000, 0.2004510000, 0.2262880000, 0.2689090000, 0.3425050000, 0.4724530000, 0.7034190000, 1.1134700000", \
            "0.1792370000, 0.1813330000, 0.1828340000, 0.1847050000, 0.1899340000, 0.1977210000, 0.2092000000, 0.2262430000, 0.2525400000, 0.2953980000, 0.3691550000, 0.4991300000, 0.7303840000, 1.1401700000", \
            "0.2042890000, 0.2066770000, 0.2083680000, 0.2104810000, 0.2163220000, 0.2248990000, 0.2372500000, 0.2551450000, 0.2821290000, 0.3254050000, 0.3992000000, 0.5292590000, 0.7603510000, 1.1704100000", \
            "0.2281900000, 0.2309090000, 0.2328480000, 0.2352430000, 0.2419680000, 0.2517290000, 0.2655130000, 0.2848110000, 0.3129470000, 0.3569350000, 0.4309230000, 0.5610070000, 0.7917820000, 1.2018900000", \
            "0.2464470000, 0.2495120000, 0.2516770000, 0.2545070000, 0.2621950000, 0.2735410000, 0.2894190000, 0.3110890000, 0.3412120000, 0.3864450000, 0.4607690000, 0.5905900000, 0.8216190000, 1.2316200000");
        }
        rise_transition ("delay_CLK_GCLK_combinational") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.1859455765, 0.2291167424, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008903342, 0.0011880770, 0.0015853900, 0.0028230615, 0.0050269500, 0.0089513444, 0.0159394000, 0.0283828056, 0.0505404000, 0.0899958372, 0.1602530000, 0.2853577341, 0.5081280000");
          values ("0.0187101000, 0.0199303000, 0.0208020000, 0.0220673000, 0.0255565000, 0.0313788000, 0.0412135000, 0.0583099000, 0.0889672000, 0.1450600000, 0.2473100000, 0.4312210000, 0.7597200000, 1.3439700000", \
            "0.0186456000, 0.0199165000, 0.0208037000, 0.0219908000, 0.0255094000, 0.0313907000, 0.0412214000, 0.0582474000, 0.0889556000, 0.1450590000, 0.2469540000, 0.4311080000, 0.7601990000, 1.3432100000", \
            "0.0186865000, 0.0199352000, 0.0208260000, 0.0220563000, 0.0255642000, 0.0313852000, 0.0412143000, 0.0582583000, 0.0889746000, 0.1450180000, 0.2469400000, 0.4313470000, 0.7600980000, 1.3442900000", \
            "0.0189069000, 0.0201021000, 0.0210267000, 0.0222140000, 0.0256763000, 0.0314834000, 0.0413352000, 0.0583468000, 0.0889737000, 0.1450290000, 0.2468910000, 0.4310490000, 0.7601960000, 1.3440000000", \
            "0.0200915000, 0.0212404000, 0.0221992000, 0.0233613000, 0.0268038000, 0.0325603000, 0.0422380000, 0.0589861000, 0.0893953000, 0.1451560000, 0.2473280000, 0.4310040000, 0.7592810000, 1.3441400000", \
            "0.0208031000, 0.0220589000, 0.0229917000, 0.0241445000, 0.0276815000, 0.0334163000, 0.0430765000, 0.0597413000, 0.0899378000, 0.1455080000, 0.2470510000, 0.4314160000, 0.7591960000, 1.3440300000", \
            "0.0219150000, 0.0230708000, 0.0240178000, 0.0252127000, 0.0286305000, 0.0344298000, 0.0440456000, 0.0607102000, 0.0907115000, 0.1457980000, 0.2472820000, 0.4313100000, 0.7592070000, 1.3441800000", \
            "0.0247177000, 0.0260412000, 0.0268893000, 0.0281780000, 0.0316290000, 0.0373604000, 0.0467326000, 0.0631084000, 0.0925965000, 0.1472270000, 0.2482160000, 0.4318220000, 0.7597230000, 1.3437800000", \
            "0.0292210000, 0.0305535000, 0.0314849000, 0.0327516000, 0.0362639000, 0.0419440000, 0.0510546000, 0.0668133000, 0.0955588000, 0.1490430000, 0.2491260000, 0.4320980000, 0.7606060000, 1.3440200000", \
            "0.0350710000, 0.0366402000, 0.0377367000, 0.0391206000, 0.0429892000, 0.0488584000, 0.0578055000, 0.0727851000, 0.1002230000, 0.1522980000, 0.2509190000, 0.4328940000, 0.7597210000, 1.3445400000", \
            "0.0425515000, 0.0442558000, 0.0455494000, 0.0471134000, 0.0515471000, 0.0582016000, 0.0677711000, 0.0822866000, 0.1078270000, 0.1574470000, 0.2537270000, 0.4339590000, 0.7602970000, 1.3447500000");
        }
        cell_fall ("delay_CLK_GCLK_combinational") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.1859455765, 0.2291167424, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008903342, 0.0011880770, 0.0015853900, 0.0028230615, 0.0050269500, 0.0089513444, 0.0159394000, 0.0283828056, 0.0505404000, 0.0899958372, 0.1602530000, 0.2853577341, 0.5081280000");
          values ("0.1012150000, 0.1026760000, 0.1037130000, 0.1050300000, 0.1086210000, 0.1139450000, 0.1215210000, 0.1321520000, 0.1472680000, 0.1695870000, 0.2044480000, 0.2623820000, 0.3633880000, 0.5422320000", \
            "0.1069180000, 0.1083550000, 0.1093970000, 0.1107090000, 0.1143110000, 0.1196320000, 0.1272130000, 0.1378550000, 0.1529670000, 0.1752890000, 0.2101510000, 0.2681030000, 0.3690890000, 0.5479160000", \
            "0.1204350000, 0.1218940000, 0.1229470000, 0.1242300000, 0.1278260000, 0.1331660000, 0.1407450000, 0.1513680000, 0.1664830000, 0.1888070000, 0.2236620000, 0.2816170000, 0.3826180000, 0.5615170000", \
            "0.1524150000, 0.1538580000, 0.1548860000, 0.1561990000, 0.1598080000, 0.1651070000, 0.1726470000, 0.1832460000, 0.1983500000, 0.2206660000, 0.2555700000, 0.3135370000, 0.4144570000, 0.5936320000", \
            "0.1820440000, 0.1834980000, 0.1845370000, 0.1858240000, 0.1894300000, 0.1946930000, 0.2022500000, 0.2128290000, 0.2279260000, 0.2502620000, 0.2851640000, 0.3431630000, 0.4441850000, 0.6233110000", \
            "0.2020960000, 0.2035420000, 0.2045810000, 0.2058850000, 0.2094830000, 0.2147890000, 0.2223110000, 0.2329090000, 0.2480120000, 0.2703830000, 0.3053140000, 0.3633160000, 0.4643880000, 0.6434940000", \
            "0.2255120000, 0.2270740000, 0.2281560000, 0.2295160000, 0.2332750000, 0.2387800000, 0.2464680000, 0.2571640000, 0.2723500000, 0.2947780000, 0.3297460000, 0.3877790000, 0.4888430000, 0.6677970000", \
            "0.2820020000, 0.2837920000, 0.2850070000, 0.2865770000, 0.2908540000, 0.2971290000, 0.3058310000, 0.3176690000, 0.3338600000, 0.3570750000, 0.3924940000, 0.4506230000, 0.5515580000, 0.7307740000", \
            "0.3539920000, 0.3560480000, 0.3574280000, 0.3592600000, 0.3641780000, 0.3713830000, 0.3814160000, 0.3949560000, 0.4129340000, 0.4377270000, 0.4744180000, 0.5333070000, 0.6343460000, 0.8132250000", \
            "0.4456690000, 0.4479950000, 0.4495990000, 0.4516480000, 0.4573410000, 0.4657550000, 0.4773780000, 0.4930590000, 0.5136280000, 0.5409640000, 0.5796130000, 0.6396380000, 0.7410260000, 0.9199550000", \
            "0.5629430000, 0.5654780000, 0.5673330000, 0.5696830000, 0.5761780000, 0.5858410000, 0.5994190000, 0.6177030000, 0.6415550000, 0.6726130000, 0.7144840000, 0.7764880000, 0.8784610000, 1.0574500000");
        }
        fall_transition ("delay_CLK_GCLK_combinational") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.1859455765, 0.2291167424, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008903342, 0.0011880770, 0.0015853900, 0.0028230615, 0.0050269500, 0.0089513444, 0.0159394000, 0.0283828056, 0.0505404000, 0.0899958372, 0.1602530000, 0.2853577341, 0.5081280000");
          values ("0.0181656000, 0.0189760000, 0.0195158000, 0.0202708000, 0.0222739000, 0.0253154000, 0.0299116000, 0.0372793000, 0.0495164000, 0.0708354000, 0.1092100000, 0.1799670000, 0.3099530000, 0.5445180000", \
            "0.0181576000, 0.0189813000, 0.0195442000, 0.0202664000, 0.0222788000, 0.0253133000, 0.0298914000, 0.0372853000, 0.0495154000, 0.0708286000, 0.1092250000, 0.1799990000, 0.3099270000, 0.5444760000", \
            "0.0181723000, 0.0189802000, 0.0195288000, 0.0202701000, 0.0222574000, 0.0253121000, 0.0299165000, 0.0372613000, 0.0495344000, 0.0708344000, 0.1092270000, 0.1799760000, 0.3099290000, 0.5444780000", \
            "0.0181703000, 0.0189790000, 0.0195370000, 0.0202743000, 0.0222773000, 0.0253256000, 0.0299488000, 0.0372877000, 0.0495862000, 0.0708571000, 0.1092450000, 0.1799850000, 0.3099030000, 0.5445690000", \
            "0.0181718000, 0.0189977000, 0.0195911000, 0.0203046000, 0.0223211000, 0.0254035000, 0.0300285000, 0.0374262000, 0.0496737000, 0.0709258000, 0.1092490000, 0.1800280000, 0.3099610000, 0.5444700000", \
            "0.0185990000, 0.0193735000, 0.0199640000, 0.0206664000, 0.0226507000, 0.0256739000, 0.0303102000, 0.0376198000, 0.0497970000, 0.0710384000, 0.1093070000, 0.1800390000, 0.3099710000, 0.5444640000", \
            "0.0202487000, 0.0210583000, 0.0216175000, 0.0223067000, 0.0242031000, 0.0270369000, 0.0313546000, 0.0383589000, 0.0503292000, 0.0713628000, 0.1095040000, 0.1800980000, 0.3099980000, 0.5446140000", \
            "0.0248208000, 0.0256513000, 0.0262847000, 0.0270595000, 0.0291341000, 0.0321968000, 0.0366409000, 0.0434159000, 0.0545567000, 0.0744460000, 0.1113600000, 0.1809180000, 0.3101620000, 0.5446430000", \
            "0.0307785000, 0.0316982000, 0.0324000000, 0.0332594000, 0.0356818000, 0.0391179000, 0.0439502000, 0.0507671000, 0.0616739000, 0.0804502000, 0.1159820000, 0.1837650000, 0.3113960000, 0.5449160000", \
            "0.0384869000, 0.0394816000, 0.0403000000, 0.0412776000, 0.0439601000, 0.0479284000, 0.0535060000, 0.0611157000, 0.0720409000, 0.0900768000, 0.1232910000, 0.1884710000, 0.3140110000, 0.5458620000", \
            "0.0483599000, 0.0494784000, 0.0502606000, 0.0513866000, 0.0544586000, 0.0590426000, 0.0654427000, 0.0740047000, 0.0857298000, 0.1034530000, 0.1347140000, 0.1959960000, 0.3178910000, 0.5479300000");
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
