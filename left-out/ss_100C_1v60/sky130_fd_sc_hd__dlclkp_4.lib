/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__dlclkp_4 --corner ss_100C_1v60 on 8 workers at commit e87cad18d24a; inputs sha256 bcd2367e64fa12bc1865e81309934464670da0d045245cf9a1cd73b36ba39527 (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ss (the files that define sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8), ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__ss_100C_1v60.lib, area from the kit's LEF. */
library ("gipicap_ss_100C_1v60_sky130_fd_sc_hd__dlclkp_4") {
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
  lu_table_template ("delay_CLK_GCLK_combinational") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.4862466212, 0.6299610000, 1.0573721596, 1.7747700000, 2.2993181119, 2.9789008040, 3.8593398425, 5.0000000000");
    index_2 ("0.0005000000, 0.0006889541, 0.0009493155, 0.0013080697, 0.0018024000, 0.0024835397, 0.0034220870, 0.0047153179, 0.0064972700, 0.0089526362, 0.0123359033, 0.0169977320, 0.0234213000, 0.0322724018, 0.0444684077, 0.0844291000, 0.1602994453, 0.3043490000, 0.5778471899, 1.0971200000");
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
      capacitance : 0.0032332150;
      rise_capacitance : 0.0032332400;
      fall_capacitance : 0.0032331900;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE") {
      direction : "input";
      clock_gate_enable_pin : "true";
      capacitance : 0.0012221050;
      rise_capacitance : 0.0012221100;
      fall_capacitance : 0.0012221000;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GCLK") {
      direction : "output";
      clock_gate_out_pin : "true";
      state_function : "(CLK*M0)";
      max_capacitance : 0.4122267719;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_CLK_GCLK_combinational") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.4862466212, 0.6299610000, 1.0573721596, 1.7747700000, 2.2993181119, 2.9789008040, 3.8593398425, 5.0000000000");
          index_2 ("0.0005000000, 0.0006889541, 0.0009493155, 0.0013080697, 0.0018024000, 0.0024835397, 0.0034220870, 0.0047153179, 0.0064972700, 0.0089526362, 0.0123359033, 0.0169977320, 0.0234213000, 0.0322724018, 0.0444684077, 0.0844291000, 0.1602994453, 0.3043490000, 0.5778471899, 1.0971200000");
          values ("0.1432270000, 0.1445750000, 0.1462960000, 0.1485800000, 0.1515260000, 0.1552920000, 0.1600710000, 0.1660820000, 0.1736070000, 0.1830310000, 0.1948590000, 0.2098380000, 0.2290110000, 0.2539250000, 0.2868460000, 0.3908090000, 0.5853390000, 0.9523570000, 1.6489700000, 2.9709700000", \
            "0.1500990000, 0.1514330000, 0.1531560000, 0.1554410000, 0.1583800000, 0.1621480000, 0.1669350000, 0.1729420000, 0.1804650000, 0.1898840000, 0.2017190000, 0.2167010000, 0.2358780000, 0.2607910000, 0.2937240000, 0.3977440000, 0.5922180000, 0.9595800000, 1.6558800000, 2.9777700000", \
            "0.1663640000, 0.1676960000, 0.1694230000, 0.1717130000, 0.1746450000, 0.1784170000, 0.1831920000, 0.1891910000, 0.1967180000, 0.2061350000, 0.2179590000, 0.2329230000, 0.2520890000, 0.2770200000, 0.3099270000, 0.4139800000, 0.6084500000, 0.9757730000, 1.6721700000, 2.9940500000", \
            "0.2123170000, 0.2136420000, 0.2153650000, 0.2176550000, 0.2205930000, 0.2243480000, 0.2291240000, 0.2351190000, 0.2426330000, 0.2520270000, 0.2638240000, 0.2787540000, 0.2978790000, 0.3227620000, 0.3556580000, 0.4596240000, 0.6543200000, 1.0217600000, 1.7181700000, 3.0401400000", \
            "0.2554660000, 0.2568720000, 0.2587490000, 0.2611540000, 0.2642990000, 0.2682690000, 0.2732850000, 0.2795770000, 0.2873710000, 0.2970630000, 0.3091460000, 0.3243280000, 0.3436410000, 0.3686160000, 0.4015440000, 0.5055910000, 0.7002290000, 1.0678300000, 1.7641200000, 3.0863200000", \
            "0.2827690000, 0.2842040000, 0.2861530000, 0.2886740000, 0.2919320000, 0.2960650000, 0.3012770000, 0.3077550000, 0.3157940000, 0.3257540000, 0.3381060000, 0.3535680000, 0.3731760000, 0.3984270000, 0.4315730000, 0.5357420000, 0.7302250000, 1.0979400000, 1.7944200000, 3.1165000000", \
            "0.3141770000, 0.3156910000, 0.3177230000, 0.3203730000, 0.3238010000, 0.3281040000, 0.3335520000, 0.3402920000, 0.3486200000, 0.3589070000, 0.3715780000, 0.3873850000, 0.4073100000, 0.4328370000, 0.4662210000, 0.5707650000, 0.7652990000, 1.1329300000, 1.8294500000, 3.1515600000", \
            "0.3891520000, 0.3910310000, 0.3933100000, 0.3964060000, 0.4002570000, 0.4051540000, 0.4112240000, 0.4187290000, 0.4279030000, 0.4390660000, 0.4526890000, 0.4694260000, 0.4902550000, 0.5166010000, 0.5506070000, 0.6557680000, 0.8506370000, 1.2182500000, 1.9149200000, 3.2370300000", \
            "0.4776250000, 0.4798570000, 0.4826620000, 0.4863490000, 0.4910880000, 0.4969140000, 0.5041580000, 0.5129910000, 0.5236310000, 0.5363690000, 0.5515800000, 0.5699320000, 0.5922620000, 0.6199320000, 0.6550560000, 0.7614380000, 0.9564490000, 1.3241600000, 2.0208800000, 3.3428100000", \
            "0.5248040000, 0.5271800000, 0.5302930000, 0.5344370000, 0.5396450000, 0.5461300000, 0.5541760000, 0.5639580000, 0.5757310000, 0.5896380000, 0.6061710000, 0.6257010000, 0.6491920000, 0.6779200000, 0.7138880000, 0.8212430000, 1.0163600000, 1.3842200000, 2.0808500000, 3.4026800000", \
            "0.5718870000, 0.5745340000, 0.5780580000, 0.5825980000, 0.5884270000, 0.5957080000, 0.6046560000, 0.6155540000, 0.6286190000, 0.6440830000, 0.6622210000, 0.6835140000, 0.7086380000, 0.7388120000, 0.7759470000, 0.8848060000, 1.0801900000, 1.4477700000, 2.1444800000, 3.4662400000", \
            "0.6170640000, 0.6201610000, 0.6238510000, 0.6289140000, 0.6353740000, 0.6434730000, 0.6534470000, 0.6656150000, 0.6802250000, 0.6975120000, 0.7177200000, 0.7412500000, 0.7685380000, 0.8007850000, 0.8396430000, 0.9506750000, 1.1463600000, 1.5139600000, 2.2104000000, 3.5324700000", \
            "0.6575540000, 0.6608270000, 0.6649510000, 0.6705970000, 0.6776690000, 0.6865710000, 0.6977180000, 0.7113810000, 0.7277000000, 0.7469900000, 0.7695790000, 0.7957360000, 0.8259980000, 0.8611030000, 0.9024900000, 1.0167800000, 1.2135000000, 1.5808500000, 2.2769400000, 3.5988600000");
        }
        rise_transition ("delay_CLK_GCLK_combinational") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.4862466212, 0.6299610000, 1.0573721596, 1.7747700000, 2.2993181119, 2.9789008040, 3.8593398425, 5.0000000000");
          index_2 ("0.0005000000, 0.0006889541, 0.0009493155, 0.0013080697, 0.0018024000, 0.0024835397, 0.0034220870, 0.0047153179, 0.0064972700, 0.0089526362, 0.0123359033, 0.0169977320, 0.0234213000, 0.0322724018, 0.0444684077, 0.0844291000, 0.1602994453, 0.3043490000, 0.5778471899, 1.0971200000");
          values ("0.0291249000, 0.0299290000, 0.0310599000, 0.0326200000, 0.0347270000, 0.0375861000, 0.0412745000, 0.0461758000, 0.0525473000, 0.0610673000, 0.0725945000, 0.0881929000, 0.1097080000, 0.1394150000, 0.1812020000, 0.3214900000, 0.5920070000, 1.1086500000, 2.0863700000, 3.9459300000", \
            "0.0290710000, 0.0299347000, 0.0310734000, 0.0327098000, 0.0347399000, 0.0375971000, 0.0412634000, 0.0461212000, 0.0525485000, 0.0610837000, 0.0725260000, 0.0881712000, 0.1096560000, 0.1394130000, 0.1812510000, 0.3213980000, 0.5920940000, 1.1078100000, 2.0862500000, 3.9460100000", \
            "0.0290339000, 0.0298933000, 0.0310630000, 0.0326647000, 0.0347654000, 0.0376261000, 0.0412978000, 0.0461523000, 0.0525365000, 0.0610686000, 0.0725574000, 0.0882434000, 0.1097010000, 0.1394210000, 0.1812320000, 0.3212410000, 0.5921750000, 1.1078100000, 2.0862600000, 3.9462200000", \
            "0.0292959000, 0.0302295000, 0.0313628000, 0.0329246000, 0.0350224000, 0.0378290000, 0.0415661000, 0.0463827000, 0.0527725000, 0.0612661000, 0.0728132000, 0.0883669000, 0.1097940000, 0.1395830000, 0.1814400000, 0.3215090000, 0.5914980000, 1.1073000000, 2.0867900000, 3.9460200000", \
            "0.0322077000, 0.0329534000, 0.0342376000, 0.0357787000, 0.0378837000, 0.0406701000, 0.0442785000, 0.0491321000, 0.0553210000, 0.0637358000, 0.0750292000, 0.0902855000, 0.1112840000, 0.1406560000, 0.1821510000, 0.3216430000, 0.5923010000, 1.1076800000, 2.0871100000, 3.9458700000", \
            "0.0339004000, 0.0348519000, 0.0361674000, 0.0377948000, 0.0399045000, 0.0426869000, 0.0462570000, 0.0511822000, 0.0574759000, 0.0658145000, 0.0770595000, 0.0922833000, 0.1132900000, 0.1424810000, 0.1832580000, 0.3218960000, 0.5922390000, 1.1072500000, 2.0867000000, 3.9462600000", \
            "0.0364228000, 0.0374469000, 0.0385073000, 0.0402126000, 0.0423852000, 0.0451712000, 0.0488878000, 0.0536444000, 0.0600279000, 0.0683690000, 0.0795012000, 0.0947017000, 0.1155050000, 0.1445140000, 0.1851070000, 0.3230370000, 0.5927610000, 1.1078800000, 2.0868200000, 3.9462300000", \
            "0.0441495000, 0.0448841000, 0.0461522000, 0.0479379000, 0.0499345000, 0.0529886000, 0.0567902000, 0.0616196000, 0.0677801000, 0.0757319000, 0.0866521000, 0.1014340000, 0.1217120000, 0.1499920000, 0.1899380000, 0.3261550000, 0.5941150000, 1.1091700000, 2.0871300000, 3.9461000000", \
            "0.0563534000, 0.0572684000, 0.0587615000, 0.0604887000, 0.0629738000, 0.0659896000, 0.0700665000, 0.0750389000, 0.0813678000, 0.0888427000, 0.0992652000, 0.1134110000, 0.1324070000, 0.1594230000, 0.1976520000, 0.3308050000, 0.5965610000, 1.1099600000, 2.0872900000, 3.9462700000", \
            "0.0642348000, 0.0654321000, 0.0668103000, 0.0690842000, 0.0717420000, 0.0750295000, 0.0788197000, 0.0845483000, 0.0910227000, 0.0985576000, 0.1085440000, 0.1222010000, 0.1406080000, 0.1666110000, 0.2037870000, 0.3341050000, 0.5979200000, 1.1102600000, 2.0885700000, 3.9464600000", \
            "0.0737730000, 0.0750653000, 0.0767766000, 0.0789543000, 0.0816794000, 0.0856623000, 0.0901880000, 0.0952677000, 0.1027750000, 0.1106040000, 0.1205690000, 0.1337310000, 0.1515380000, 0.1767770000, 0.2122120000, 0.3393340000, 0.5997120000, 1.1118200000, 2.0892400000, 3.9467800000", \
            "0.0849063000, 0.0862276000, 0.0880021000, 0.0905332000, 0.0939121000, 0.0979123000, 0.1030650000, 0.1091200000, 0.1167550000, 0.1253400000, 0.1357470000, 0.1488440000, 0.1662090000, 0.1899970000, 0.2241230000, 0.3467170000, 0.6037160000, 1.1126300000, 2.0902800000, 3.9476500000", \
            "0.0974596000, 0.0990322000, 0.1007830000, 0.1039330000, 0.1074570000, 0.1122720000, 0.1177830000, 0.1242980000, 0.1329270000, 0.1429410000, 0.1537850000, 0.1672690000, 0.1845790000, 0.2076820000, 0.2401820000, 0.3570310000, 0.6081250000, 1.1148600000, 2.0912900000, 3.9485200000");
        }
        cell_fall ("delay_CLK_GCLK_combinational") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.4862466212, 0.6299610000, 1.0573721596, 1.7747700000, 2.2993181119, 2.9789008040, 3.8593398425, 5.0000000000");
          index_2 ("0.0005000000, 0.0006889541, 0.0009493155, 0.0013080697, 0.0018024000, 0.0024835397, 0.0034220870, 0.0047153179, 0.0064972700, 0.0089526362, 0.0123359033, 0.0169977320, 0.0234213000, 0.0322724018, 0.0444684077, 0.0844291000, 0.1602994453, 0.3043490000, 0.5778471899, 1.0971200000");
          values ("0.1461150000, 0.1470870000, 0.1484120000, 0.1500740000, 0.1522760000, 0.1550110000, 0.1584700000, 0.1627640000, 0.1680160000, 0.1744120000, 0.1822220000, 0.1917370000, 0.2034150000, 0.2178740000, 0.2360710000, 0.2897090000, 0.3845660000, 0.5599050000, 0.8840370000, 1.4826100000", \
            "0.1546770000, 0.1556510000, 0.1569480000, 0.1586630000, 0.1608360000, 0.1635830000, 0.1670540000, 0.1713270000, 0.1765880000, 0.1829970000, 0.1907950000, 0.2003370000, 0.2119990000, 0.2264670000, 0.2446740000, 0.2983210000, 0.3931720000, 0.5687400000, 0.8934970000, 1.4930200000", \
            "0.1796080000, 0.1805990000, 0.1818910000, 0.1835740000, 0.1857230000, 0.1884760000, 0.1919750000, 0.1962550000, 0.2014800000, 0.2079020000, 0.2157210000, 0.2252090000, 0.2369060000, 0.2513830000, 0.2695650000, 0.3232440000, 0.4180910000, 0.5940210000, 0.9203910000, 1.5227200000", \
            "0.2512630000, 0.2522480000, 0.2535710000, 0.2552490000, 0.2574100000, 0.2601610000, 0.2636190000, 0.2678890000, 0.2730970000, 0.2794710000, 0.2872200000, 0.2967120000, 0.3084010000, 0.3228610000, 0.3409950000, 0.3947230000, 0.4897260000, 0.6661740000, 0.9960540000, 1.6053100000", \
            "0.3268570000, 0.3278450000, 0.3291100000, 0.3308360000, 0.3329990000, 0.3357670000, 0.3391880000, 0.3434580000, 0.3486960000, 0.3550130000, 0.3628370000, 0.3723270000, 0.3839900000, 0.3984710000, 0.4167350000, 0.4704900000, 0.5654810000, 0.7421150000, 1.0739700000, 1.6893100000", \
            "0.3784050000, 0.3795470000, 0.3809210000, 0.3827980000, 0.3851280000, 0.3880400000, 0.3917310000, 0.3962300000, 0.4016760000, 0.4082610000, 0.4162170000, 0.4258680000, 0.4376420000, 0.4522480000, 0.4705660000, 0.5244470000, 0.6194460000, 0.7963580000, 1.1290600000, 1.7478000000", \
            "0.4387480000, 0.4398600000, 0.4414510000, 0.4434520000, 0.4460730000, 0.4492810000, 0.4532970000, 0.4581760000, 0.4640640000, 0.4710850000, 0.4796550000, 0.4898280000, 0.5020730000, 0.5172520000, 0.5359740000, 0.5902690000, 0.6854100000, 0.8622210000, 1.1956500000, 1.8181800000", \
            "0.5906480000, 0.5922310000, 0.5940550000, 0.5966040000, 0.5997450000, 0.6036770000, 0.6085760000, 0.6145310000, 0.6216280000, 0.6300880000, 0.6401240000, 0.6519050000, 0.6657680000, 0.6824000000, 0.7025970000, 0.7594640000, 0.8560420000, 1.0328900000, 1.3667500000, 1.9958100000", \
            "0.7955310000, 0.7973920000, 0.7997210000, 0.8028290000, 0.8067620000, 0.8116760000, 0.8177530000, 0.8251230000, 0.8339810000, 0.8443960000, 0.8565890000, 0.8707820000, 0.8873390000, 0.9065730000, 0.9292350000, 0.9903060000, 1.0892800000, 1.2669100000, 1.6009900000, 2.2334800000", \
            "0.9230530000, 0.9251840000, 0.9277620000, 0.9312940000, 0.9355440000, 0.9411040000, 0.9478470000, 0.9561220000, 0.9659560000, 0.9775310000, 0.9911280000, 1.0068500000, 1.0251500000, 1.0462300000, 1.0707700000, 1.1350300000, 1.2359900000, 1.4140600000, 1.7482200000, 2.3813900000", \
            "1.0709000000, 1.0731800000, 1.0760400000, 1.0798600000, 1.0847500000, 1.0908900000, 1.0984700000, 1.1076700000, 1.1187400000, 1.1316600000, 1.1467700000, 1.1643200000, 1.1845900000, 1.2078900000, 1.2348000000, 1.3032900000, 1.4069800000, 1.5859400000, 1.9198900000, 2.5533300000", \
            "1.2426600000, 1.2449800000, 1.2483800000, 1.2525500000, 1.2579000000, 1.2646900000, 1.2731600000, 1.2834300000, 1.2956800000, 1.3101500000, 1.3270400000, 1.3466000000, 1.3691100000, 1.3948800000, 1.4245200000, 1.4986900000, 1.6062100000, 1.7865600000, 2.1202800000, 2.7534700000", \
            "1.4424200000, 1.4452200000, 1.4486600000, 1.4534300000, 1.4593100000, 1.4668000000, 1.4761700000, 1.4877000000, 1.5012600000, 1.5174200000, 1.5362700000, 1.5579600000, 1.5829500000, 1.6116300000, 1.6444200000, 1.7255600000, 1.8384900000, 2.0211000000, 2.3548200000, 2.9874000000");
        }
        fall_transition ("delay_CLK_GCLK_combinational") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.4862466212, 0.6299610000, 1.0573721596, 1.7747700000, 2.2993181119, 2.9789008040, 3.8593398425, 5.0000000000");
          index_2 ("0.0005000000, 0.0006889541, 0.0009493155, 0.0013080697, 0.0018024000, 0.0024835397, 0.0034220870, 0.0047153179, 0.0064972700, 0.0089526362, 0.0123359033, 0.0169977320, 0.0234213000, 0.0322724018, 0.0444684077, 0.0844291000, 0.1602994453, 0.3043490000, 0.5778471899, 1.0971200000");
          values ("0.0245725000, 0.0250938000, 0.0257817000, 0.0267234000, 0.0279200000, 0.0294538000, 0.0314943000, 0.0340664000, 0.0373994000, 0.0416984000, 0.0473372000, 0.0547705000, 0.0647340000, 0.0781617000, 0.0965048000, 0.1569980000, 0.2759530000, 0.5079620000, 0.9525460000, 1.7986500000", \
            "0.0245603000, 0.0250380000, 0.0257918000, 0.0266797000, 0.0279122000, 0.0294456000, 0.0314705000, 0.0340748000, 0.0374086000, 0.0417069000, 0.0473445000, 0.0548055000, 0.0647653000, 0.0781709000, 0.0964642000, 0.1569520000, 0.2759520000, 0.5080120000, 0.9526260000, 1.7988800000", \
            "0.0245595000, 0.0250964000, 0.0257642000, 0.0267035000, 0.0279184000, 0.0294610000, 0.0315325000, 0.0340798000, 0.0374099000, 0.0417167000, 0.0473512000, 0.0548180000, 0.0647471000, 0.0781474000, 0.0964357000, 0.1570120000, 0.2759500000, 0.5080100000, 0.9528780000, 1.7986500000", \
            "0.0245523000, 0.0250380000, 0.0257692000, 0.0266902000, 0.0279113000, 0.0294875000, 0.0315130000, 0.0341246000, 0.0374300000, 0.0418037000, 0.0474463000, 0.0549414000, 0.0648942000, 0.0782907000, 0.0965152000, 0.1570220000, 0.2759500000, 0.5080290000, 0.9530510000, 1.7988300000", \
            "0.0252479000, 0.0257880000, 0.0264849000, 0.0273732000, 0.0285670000, 0.0301473000, 0.0321530000, 0.0347137000, 0.0379910000, 0.0422769000, 0.0479188000, 0.0553922000, 0.0652624000, 0.0785615000, 0.0967643000, 0.1571150000, 0.2759720000, 0.5078320000, 0.9529370000, 1.7987500000", \
            "0.0285954000, 0.0291329000, 0.0297920000, 0.0306530000, 0.0318098000, 0.0332443000, 0.0352105000, 0.0375394000, 0.0406334000, 0.0446996000, 0.0500143000, 0.0570510000, 0.0666061000, 0.0796375000, 0.0976022000, 0.1575640000, 0.2760150000, 0.5080940000, 0.9527980000, 1.7985300000", \
            "0.0328175000, 0.0334467000, 0.0339702000, 0.0350108000, 0.0361597000, 0.0376493000, 0.0395716000, 0.0420987000, 0.0451993000, 0.0492638000, 0.0544798000, 0.0612324000, 0.0705416000, 0.0830515000, 0.1004240000, 0.1591640000, 0.2766920000, 0.5081810000, 0.9530790000, 1.7983200000", \
            "0.0440564000, 0.0446354000, 0.0453234000, 0.0464786000, 0.0478883000, 0.0496417000, 0.0517067000, 0.0545073000, 0.0578824000, 0.0619710000, 0.0671600000, 0.0737561000, 0.0824918000, 0.0947265000, 0.1109210000, 0.1671070000, 0.2812330000, 0.5096300000, 0.9531710000, 1.7985600000", \
            "0.0599617000, 0.0606960000, 0.0616232000, 0.0628851000, 0.0644881000, 0.0665802000, 0.0690547000, 0.0723360000, 0.0758585000, 0.0806589000, 0.0862974000, 0.0928266000, 0.1017850000, 0.1131010000, 0.1285420000, 0.1807860000, 0.2900570000, 0.5143970000, 0.9550530000, 1.7991100000", \
            "0.0700294000, 0.0709178000, 0.0719500000, 0.0731489000, 0.0750725000, 0.0772543000, 0.0798867000, 0.0835228000, 0.0873862000, 0.0927534000, 0.0982484000, 0.1056700000, 0.1145260000, 0.1259130000, 0.1407920000, 0.1915000000, 0.2966280000, 0.5176650000, 0.9565690000, 1.8003100000", \
            "0.0818329000, 0.0827367000, 0.0838435000, 0.0853967000, 0.0874228000, 0.0899266000, 0.0929075000, 0.0964881000, 0.1008640000, 0.1067420000, 0.1128420000, 0.1204320000, 0.1298760000, 0.1413720000, 0.1563340000, 0.2045070000, 0.3058920000, 0.5221640000, 0.9589150000, 1.8014200000", \
            "0.0958561000, 0.0965552000, 0.0975996000, 0.0992884000, 0.1015690000, 0.1043120000, 0.1077340000, 0.1118510000, 0.1167900000, 0.1222460000, 0.1292980000, 0.1378030000, 0.1476670000, 0.1598950000, 0.1743630000, 0.2215290000, 0.3182290000, 0.5285820000, 0.9613920000, 1.8027700000", \
            "0.1115590000, 0.1122690000, 0.1138410000, 0.1156540000, 0.1180070000, 0.1208770000, 0.1248460000, 0.1292290000, 0.1346640000, 0.1414060000, 0.1488800000, 0.1573340000, 0.1677750000, 0.1808590000, 0.1963100000, 0.2431830000, 0.3348740000, 0.5374700000, 0.9649370000, 1.8047400000");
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
