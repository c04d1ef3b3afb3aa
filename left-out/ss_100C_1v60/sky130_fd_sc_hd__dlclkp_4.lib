/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__dlclkp_4 --corner ss_100C_1v60 on 8 workers at commit 95b138c1bf25 with uncommitted changes; inputs sha256 dc48b7fc3f37f24a943aa483fefb34b97feeed0546de17837187b32153761324 (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ss, ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__ss_100C_1v60.lib, area from the kit's LEF. */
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
          values ("0.0291249000, 0.0299290000, 0.0310599000, 0.0326200000, 0.0347270000, 0.0375861000, 0.0412745000, 0.0461758000, 0.0525473000, 0.0610673000, 0.0725945000, 0.0881929000, 0.1097080000, 0.1394150000, 0.1812020000, 0.3214900000, 0.5920070000, 1.1086500000, 2.0866800000, 3.9462500000", \
            "0.0290710000, 0.0299347000, 0.0310734000, 0.0327098000, 0.0347399000, 0.0375971000, 0.0412634000, 0.0461212000, 0.0525485000, 0.0610837000, 0.0725260000, 0.0881712000, 0.1096560000, 0.1394130000, 0.1812510000, 0.3213980000, 0.5920940000, 1.1078100000, 2.0870800000, 3.9457800000", \
            "0.0290339000, 0.0298933000, 0.0310630000, 0.0326647000, 0.0347654000, 0.0376261000, 0.0412978000, 0.0461523000, 0.0525365000, 0.0610686000, 0.0725574000, 0.0882434000, 0.1097010000, 0.1394210000, 0.1812320000, 0.3212410000, 0.5921750000, 1.1078100000, 2.0869400000, 3.9458800000", \
            "0.0292959000, 0.0302295000, 0.0313628000, 0.0329246000, 0.0350224000, 0.0378290000, 0.0415661000, 0.0463827000, 0.0527725000, 0.0612661000, 0.0728132000, 0.0883669000, 0.1097940000, 0.1395830000, 0.1814400000, 0.3215090000, 0.5914980000, 1.1073000000, 2.0868300000, 3.9460600000", \
            "0.0322077000, 0.0329534000, 0.0342376000, 0.0357787000, 0.0378837000, 0.0406701000, 0.0442785000, 0.0491321000, 0.0553210000, 0.0637358000, 0.0750292000, 0.0902855000, 0.1112840000, 0.1406560000, 0.1821510000, 0.3216430000, 0.5923010000, 1.1076800000, 2.0871100000, 3.9461500000", \
            "0.0339004000, 0.0348519000, 0.0361674000, 0.0377948000, 0.0399045000, 0.0426869000, 0.0462570000, 0.0511822000, 0.0574759000, 0.0658145000, 0.0770595000, 0.0922833000, 0.1132900000, 0.1424810000, 0.1832580000, 0.3218960000, 0.5922390000, 1.1072500000, 2.0867000000, 3.9461500000", \
            "0.0364228000, 0.0374469000, 0.0385073000, 0.0402126000, 0.0423852000, 0.0451712000, 0.0488878000, 0.0536444000, 0.0600279000, 0.0683690000, 0.0795012000, 0.0947017000, 0.1155050000, 0.1445140000, 0.1851070000, 0.3230370000, 0.5927610000, 1.1078800000, 2.0868200000, 3.9459300000", \
            "0.0441495000, 0.0448841000, 0.0461522000, 0.0479379000, 0.0499345000, 0.0529886000, 0.0567902000, 0.0616196000, 0.0677801000, 0.0757319000, 0.0866521000, 0.1014340000, 0.1217120000, 0.1499920000, 0.1899380000, 0.3261550000, 0.5941150000, 1.1091700000, 2.0871300000, 3.9463000000", \
            "0.0563534000, 0.0572684000, 0.0587615000, 0.0604887000, 0.0629738000, 0.0659896000, 0.0700665000, 0.0750389000, 0.0813678000, 0.0888427000, 0.0992652000, 0.1134110000, 0.1324070000, 0.1594230000, 0.1976520000, 0.3308050000, 0.5965610000, 1.1099600000, 2.0872900000, 3.9462700000", \
            "0.0642348000, 0.0654321000, 0.0668103000, 0.0690842000, 0.0717420000, 0.0750295000, 0.0788197000, 0.0845483000, 0.0910227000, 0.0985576000, 0.1085440000, 0.1222010000, 0.1406080000, 0.1666110000, 0.2037870000, 0.3341050000, 0.5979200000, 1.1102600000, 2.0885700000, 3.9464600000", \
            "0.0737730000, 0.0750653000, 0.0767766000, 0.0789543000, 0.0816794000, 0.0856623000, 0.0901880000, 0.0952677000, 0.1027750000, 0.1106040000, 0.1205690000, 0.1337310000, 0.1515380000, 0.1767770000, 0.2122120000, 0.3393340000, 0.5997120000, 1.1118200000, 2.0892400000, 3.9467800000", \
            "0.0849063000, 0.0862276000, 0.0880021000, 0.0905332000, 0.0939121000, 0.0979123000, 0.1030650000, 0.1091200000, 0.1167550000, 0.1253400000, 0.1357470000, 0.1488440000, 0.1662090000, 0.1899970000, 0.2241230000, 0.3467170000, 0.6037160000, 1.1126300000, 2.0902800000, 3.9476500000", \
            "0.0974596000, 0.0990322000, 0.1007830000, 0.1039330000, 0.1074570000, 0.1122720000, 0.1177830000, 0.1242980000, 0.1329270000, 0.1429410000, 0.1537850000, 0.1672690000, 0.1845790000, 0.2076820000, 0.2401820000, 0.3570310000, 0.6081250000, 1.1148600000, 2.0912900000, 3.9485200000");
        }
        cell_fall ("delay_CLK_GCLK_combinational") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.4862466212, 0.6299610000, 1.0573721596, 1.7747700000, 2.2993181119, 2.9789008040, 3.8593398425, 5.0000000000");
          index_2 ("0.0005000000, 0.0006889541, 0.0009493155, 0.0013080697, 0.0018024000, 0.0024835397, 0.0034220870, 0.0047153179, 0.0064972700, 0.0089526362, 0.0123359033, 0.0169977320, 0.0234213000, 0.0322724018, 0.0444684077, 0.0844291000, 0.1602994453, 0.3043490000, 0.5778471899, 1.0971200000");
          values ("0.1461220000, 0.1470740000, 0.1483970000, 0.1500650000, 0.1522680000, 0.1550070000, 0.1584650000, 0.1627590000, 0.1680040000, 0.1744170000, 0.1822240000, 0.1917470000, 0.2034160000, 0.2178870000, 0.2360860000, 0.2897280000, 0.3845650000, 0.5599070000, 0.8838950000, 1.4825600000", \
            "0.1547000000, 0.1556740000, 0.1569800000, 0.1586130000, 0.1608320000, 0.1635950000, 0.1670550000, 0.1713100000, 0.1765700000, 0.1830000000, 0.1908050000, 0.2003330000, 0.2119970000, 0.2264830000, 0.2446720000, 0.2983090000, 0.3931730000, 0.5687330000, 0.8933880000, 1.4930200000", \
            "0.1795880000, 0.1806050000, 0.1818880000, 0.1835320000, 0.1857390000, 0.1885080000, 0.1919450000, 0.1962500000, 0.2015060000, 0.2078940000, 0.2157070000, 0.2252170000, 0.2369050000, 0.2513860000, 0.2695660000, 0.3232390000, 0.4181000000, 0.5940430000, 0.9203340000, 1.5226700000", \
            "0.2512880000, 0.2522470000, 0.2535650000, 0.2551590000, 0.2573820000, 0.2601590000, 0.2636150000, 0.2678820000, 0.2730660000, 0.2794720000, 0.2872560000, 0.2967140000, 0.3084010000, 0.3228530000, 0.3410770000, 0.3947750000, 0.4897330000, 0.6660840000, 0.9960660000, 1.6052500000", \
            "0.3268540000, 0.3278460000, 0.3291620000, 0.3308270000, 0.3330040000, 0.3357600000, 0.3391920000, 0.3434640000, 0.3486860000, 0.3550660000, 0.3628410000, 0.3723120000, 0.3839940000, 0.3984580000, 0.4167200000, 0.4705020000, 0.5654870000, 0.7421980000, 1.0739500000, 1.6893800000", \
            "0.3783820000, 0.3794880000, 0.3809190000, 0.3827600000, 0.3851250000, 0.3880300000, 0.3917400000, 0.3962050000, 0.4016680000, 0.4082670000, 0.4162040000, 0.4258640000, 0.4376560000, 0.4522470000, 0.4705530000, 0.5244510000, 0.6194790000, 0.7963570000, 1.1290900000, 1.7478700000", \
            "0.4387770000, 0.4398300000, 0.4414630000, 0.4434590000, 0.4460640000, 0.4492240000, 0.4533360000, 0.4581690000, 0.4641040000, 0.4711770000, 0.4796460000, 0.4897620000, 0.5021470000, 0.5172390000, 0.5359520000, 0.5902410000, 0.6854080000, 0.8622180000, 1.1956500000, 1.8181800000", \
            "0.5906780000, 0.5921490000, 0.5940550000, 0.5965700000, 0.5997050000, 0.6036650000, 0.6085540000, 0.6145180000, 0.6216410000, 0.6301370000, 0.6401340000, 0.6518950000, 0.6657480000, 0.6823480000, 0.7025690000, 0.7594920000, 0.8560400000, 1.0329300000, 1.3668400000, 1.9958100000", \
            "0.7955460000, 0.7974180000, 0.7996970000, 0.8028370000, 0.8067590000, 0.8116470000, 0.8177750000, 0.8251320000, 0.8339440000, 0.8443760000, 0.8565850000, 0.8708540000, 0.8873460000, 0.9065770000, 0.9292300000, 0.9902740000, 1.0892900000, 1.2668600000, 1.6010200000, 2.2335100000", \
            "0.9230070000, 0.9251890000, 0.9277490000, 0.9312170000, 0.9355670000, 0.9410660000, 0.9478480000, 0.9561010000, 0.9659750000, 0.9775190000, 0.9910950000, 1.0068900000, 1.0251600000, 1.0462400000, 1.0707900000, 1.1349700000, 1.2359900000, 1.4140600000, 1.7481900000, 2.3813000000", \
            "1.0709000000, 1.0732500000, 1.0761900000, 1.0799600000, 1.0848000000, 1.0909900000, 1.0984800000, 1.1077500000, 1.1187000000, 1.1316200000, 1.1467500000, 1.1643300000, 1.1846100000, 1.2078200000, 1.2347800000, 1.3032300000, 1.4069800000, 1.5858700000, 1.9198900000, 2.5532700000", \
            "1.2424800000, 1.2449800000, 1.2482100000, 1.2524400000, 1.2579100000, 1.2647100000, 1.2732200000, 1.2834400000, 1.2956700000, 1.3101700000, 1.3270200000, 1.3465700000, 1.3690100000, 1.3949200000, 1.4245800000, 1.4986900000, 1.6062500000, 1.7865400000, 2.1201200000, 2.7534700000", \
            "1.4423800000, 1.4452200000, 1.4487100000, 1.4532900000, 1.4594000000, 1.4668800000, 1.4763100000, 1.4876100000, 1.5013400000, 1.5174200000, 1.5363100000, 1.5579600000, 1.5829500000, 1.6116900000, 1.6444100000, 1.7254900000, 1.8385500000, 2.0211700000, 2.3548400000, 2.9873200000");
        }
        fall_transition ("delay_CLK_GCLK_combinational") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.4862466212, 0.6299610000, 1.0573721596, 1.7747700000, 2.2993181119, 2.9789008040, 3.8593398425, 5.0000000000");
          index_2 ("0.0005000000, 0.0006889541, 0.0009493155, 0.0013080697, 0.0018024000, 0.0024835397, 0.0034220870, 0.0047153179, 0.0064972700, 0.0089526362, 0.0123359033, 0.0169977320, 0.0234213000, 0.0322724018, 0.0444684077, 0.0844291000, 0.1602994453, 0.3043490000, 0.5778471899, 1.0971200000");
          values ("0.0245580000, 0.0250954000, 0.0257620000, 0.0267329000, 0.0279157000, 0.0294490000, 0.0314921000, 0.0340761000, 0.0373683000, 0.0416902000, 0.0473476000, 0.0548084000, 0.0647467000, 0.0781597000, 0.0964426000, 0.1570120000, 0.2759380000, 0.5080420000, 0.9530320000, 1.7985700000", \
            "0.0245637000, 0.0250887000, 0.0257822000, 0.0267345000, 0.0279064000, 0.0294868000, 0.0314699000, 0.0340747000, 0.0373849000, 0.0417152000, 0.0473570000, 0.0548145000, 0.0647482000, 0.0781770000, 0.0964117000, 0.1569780000, 0.2759520000, 0.5080060000, 0.9529570000, 1.7988800000", \
            "0.0245506000, 0.0250944000, 0.0257590000, 0.0267369000, 0.0279260000, 0.0294781000, 0.0314991000, 0.0340741000, 0.0373854000, 0.0416771000, 0.0473342000, 0.0547855000, 0.0647297000, 0.0781683000, 0.0964694000, 0.1569750000, 0.2759270000, 0.5080320000, 0.9530210000, 1.7988000000", \
            "0.0245753000, 0.0250380000, 0.0257885000, 0.0267456000, 0.0279151000, 0.0294892000, 0.0315174000, 0.0341033000, 0.0374398000, 0.0418045000, 0.0474512000, 0.0549407000, 0.0648969000, 0.0782833000, 0.0965170000, 0.1570320000, 0.2759590000, 0.5079600000, 0.9530610000, 1.7979900000", \
            "0.0252480000, 0.0257881000, 0.0264720000, 0.0273770000, 0.0285712000, 0.0301476000, 0.0320838000, 0.0347134000, 0.0380103000, 0.0423429000, 0.0479186000, 0.0553928000, 0.0652621000, 0.0785654000, 0.0967767000, 0.1571440000, 0.2759770000, 0.5078240000, 0.9529710000, 1.7988400000", \
            "0.0286289000, 0.0291527000, 0.0298007000, 0.0305991000, 0.0318099000, 0.0332329000, 0.0351681000, 0.0375099000, 0.0406508000, 0.0447067000, 0.0500164000, 0.0570488000, 0.0665970000, 0.0796366000, 0.0975774000, 0.1575640000, 0.2760880000, 0.5080630000, 0.9530690000, 1.7979900000", \
            "0.0328229000, 0.0333248000, 0.0339897000, 0.0350183000, 0.0361592000, 0.0376334000, 0.0396608000, 0.0420284000, 0.0451775000, 0.0491944000, 0.0544758000, 0.0612762000, 0.0704782000, 0.0830746000, 0.1004400000, 0.1590900000, 0.2766890000, 0.5081570000, 0.9528870000, 1.7988400000", \
            "0.0440538000, 0.0447072000, 0.0453242000, 0.0464794000, 0.0479143000, 0.0496680000, 0.0517705000, 0.0545094000, 0.0578434000, 0.0620059000, 0.0671765000, 0.0737504000, 0.0826468000, 0.0947437000, 0.1108610000, 0.1670690000, 0.2813340000, 0.5098130000, 0.9528100000, 1.7987300000", \
            "0.0600297000, 0.0606331000, 0.0615642000, 0.0628212000, 0.0644428000, 0.0665722000, 0.0691472000, 0.0721554000, 0.0761275000, 0.0806409000, 0.0859494000, 0.0929283000, 0.1016830000, 0.1131670000, 0.1284490000, 0.1805880000, 0.2899470000, 0.5144300000, 0.9550810000, 1.7993700000", \
            "0.0698711000, 0.0709409000, 0.0719444000, 0.0732452000, 0.0750313000, 0.0773029000, 0.0798804000, 0.0835273000, 0.0873765000, 0.0926934000, 0.0985152000, 0.1056850000, 0.1145410000, 0.1259530000, 0.1408090000, 0.1913900000, 0.2966250000, 0.5176640000, 0.9565430000, 1.8002800000", \
            "0.0818343000, 0.0827454000, 0.0837940000, 0.0852931000, 0.0873613000, 0.0898266000, 0.0928544000, 0.0965573000, 0.1011090000, 0.1062360000, 0.1124930000, 0.1204880000, 0.1298150000, 0.1410280000, 0.1560230000, 0.2047180000, 0.3057660000, 0.5222400000, 0.9589180000, 1.8015300000", \
            "0.0955558000, 0.0965549000, 0.0978630000, 0.0994554000, 0.1014470000, 0.1044300000, 0.1078110000, 0.1118330000, 0.1167380000, 0.1225410000, 0.1297530000, 0.1375390000, 0.1472930000, 0.1598260000, 0.1750080000, 0.2215270000, 0.3178450000, 0.5283430000, 0.9609070000, 1.8029100000", \
            "0.1115930000, 0.1122690000, 0.1137840000, 0.1156510000, 0.1180850000, 0.1210790000, 0.1248520000, 0.1293690000, 0.1347520000, 0.1417000000, 0.1489940000, 0.1571210000, 0.1677750000, 0.1811380000, 0.1966900000, 0.2430100000, 0.3354940000, 0.5374960000, 0.9647560000, 1.8048500000");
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
