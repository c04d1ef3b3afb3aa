/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__dlxtn_2 --corner tt_025C_1v80 on 8 workers at commit e87cad18d24a; inputs sha256 685cac6f8f4bb62ba1c11ed059eb7e710c4e0c4444a41acee4bc4637c7e6c53e (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt (the files that define sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8), ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib, area from the kit's LEF. */
library ("gipicap_tt_025C_1v80_sky130_fd_sc_hd__dlxtn_2") {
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
  lu_table_template ("delay_GATE_N_Q_falling_edge") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
    index_2 ("0.0005000000, 0.0008530182, 0.0014552800, 0.0024827548, 0.0042356600, 0.0072261774, 0.0123281000, 0.0210321647, 0.0358816000, 0.1044350000, 0.3039650000");
  }
  lu_table_template ("delay_D_Q_combinational") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
    index_2 ("0.0005000000, 0.0008530182, 0.0014552800, 0.0024827548, 0.0042356600, 0.0072261774, 0.0123281000, 0.0210321647, 0.0358816000, 0.1044350000, 0.3039650000");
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
      capacitance : 0.0013311700;
      rise_capacitance : 0.0013311700;
      fall_capacitance : 0.0013311700;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE_N") {
      direction : "input";
      clock : "true";
      capacitance : 0.0013311750;
      rise_capacitance : 0.0013311700;
      fall_capacitance : 0.0013311800;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.2844253756;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE_N";
        timing_sense : "non_unate";
        timing_type : "falling_edge";
        cell_rise ("delay_GATE_N_Q_falling_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008530182, 0.0014552800, 0.0024827548, 0.0042356600, 0.0072261774, 0.0123281000, 0.0210321647, 0.0358816000, 0.1044350000, 0.3039650000");
          values ("0.2451680000, 0.2472730000, 0.2504800000, 0.2554070000, 0.2629950000, 0.2749640000, 0.2944960000, 0.3272020000, 0.3825900000, 0.6355930000, 1.3700500000", \
            "0.2503400000, 0.2524370000, 0.2556830000, 0.2605920000, 0.2682020000, 0.2801480000, 0.2996920000, 0.3324220000, 0.3878030000, 0.6408710000, 1.3753200000", \
            "0.2636360000, 0.2657340000, 0.2689690000, 0.2738880000, 0.2814850000, 0.2934070000, 0.3129770000, 0.3457570000, 0.4010680000, 0.6543740000, 1.3887000000", \
            "0.2939550000, 0.2960520000, 0.2992820000, 0.3042260000, 0.3118020000, 0.3237710000, 0.3433210000, 0.3760450000, 0.4313910000, 0.6845500000, 1.4191300000", \
            "0.3472740000, 0.3493880000, 0.3525920000, 0.3575350000, 0.3651390000, 0.3770780000, 0.3966530000, 0.4293560000, 0.4847240000, 0.7381450000, 1.4723500000", \
            "0.3852480000, 0.3872970000, 0.3905610000, 0.3954650000, 0.4030740000, 0.4150650000, 0.4346050000, 0.4673580000, 0.5226310000, 0.7757590000, 1.5101900000", \
            "0.4333830000, 0.4354400000, 0.4387090000, 0.4436310000, 0.4512320000, 0.4632110000, 0.4827430000, 0.5155300000, 0.5707710000, 0.8242460000, 1.5584000000", \
            "0.4950790000, 0.4971750000, 0.5004210000, 0.5053260000, 0.5129170000, 0.5248850000, 0.5444400000, 0.5771560000, 0.6325910000, 0.8856660000, 1.6202200000", \
            "0.5757440000, 0.5778390000, 0.5810580000, 0.5859970000, 0.5935750000, 0.6055250000, 0.6251060000, 0.6578680000, 0.7131910000, 0.9664900000, 1.7010000000");
        }
        rise_transition ("delay_GATE_N_Q_falling_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008530182, 0.0014552800, 0.0024827548, 0.0042356600, 0.0072261774, 0.0123281000, 0.0210321647, 0.0358816000, 0.1044350000, 0.3039650000");
          values ("0.0145422000, 0.0162155000, 0.0190054000, 0.0238406000, 0.0321488000, 0.0468995000, 0.0727846000, 0.1181500000, 0.1959230000, 0.5559390000, 1.6018000000", \
            "0.0145444000, 0.0162154000, 0.0189911000, 0.0238018000, 0.0321752000, 0.0468556000, 0.0727644000, 0.1180700000, 0.1957790000, 0.5561520000, 1.6020900000", \
            "0.0145386000, 0.0162065000, 0.0189817000, 0.0238399000, 0.0321641000, 0.0468951000, 0.0728671000, 0.1179140000, 0.1959860000, 0.5561030000, 1.6023100000", \
            "0.0145338000, 0.0161901000, 0.0189854000, 0.0237834000, 0.0321851000, 0.0468186000, 0.0728927000, 0.1181570000, 0.1957720000, 0.5558580000, 1.6024300000", \
            "0.0145556000, 0.0162038000, 0.0189925000, 0.0238246000, 0.0321537000, 0.0468430000, 0.0728691000, 0.1180390000, 0.1958350000, 0.5561990000, 1.6020500000", \
            "0.0144719000, 0.0161884000, 0.0189844000, 0.0238333000, 0.0321430000, 0.0468454000, 0.0728261000, 0.1179530000, 0.1959900000, 0.5557390000, 1.6015500000", \
            "0.0145404000, 0.0162086000, 0.0189848000, 0.0238055000, 0.0321681000, 0.0469079000, 0.0728394000, 0.1178850000, 0.1958810000, 0.5561700000, 1.6019100000", \
            "0.0145167000, 0.0161951000, 0.0189740000, 0.0238245000, 0.0321685000, 0.0468311000, 0.0729034000, 0.1181460000, 0.1955870000, 0.5554180000, 1.6021300000", \
            "0.0145037000, 0.0161639000, 0.0189614000, 0.0238163000, 0.0321591000, 0.0468449000, 0.0728362000, 0.1179840000, 0.1958350000, 0.5552350000, 1.6025500000");
        }
        cell_fall ("delay_GATE_N_Q_falling_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008530182, 0.0014552800, 0.0024827548, 0.0042356600, 0.0072261774, 0.0123281000, 0.0210321647, 0.0358816000, 0.1044350000, 0.3039650000");
          values ("0.1636920000, 0.1655630000, 0.1683590000, 0.1723910000, 0.1780320000, 0.1859340000, 0.1971590000, 0.2136790000, 0.2391970000, 0.3502420000, 0.6707020000", \
            "0.1688900000, 0.1707730000, 0.1735750000, 0.1776110000, 0.1832410000, 0.1911410000, 0.2023770000, 0.2188940000, 0.2444060000, 0.3554000000, 0.6759180000", \
            "0.1822150000, 0.1840750000, 0.1868570000, 0.1909280000, 0.1965560000, 0.2044660000, 0.2156890000, 0.2321810000, 0.2577170000, 0.3688160000, 0.6891950000", \
            "0.2136220000, 0.2154960000, 0.2183020000, 0.2223180000, 0.2279610000, 0.2358550000, 0.2470800000, 0.2636120000, 0.2891350000, 0.4002120000, 0.7208980000", \
            "0.2740560000, 0.2759260000, 0.2787290000, 0.2827650000, 0.2884070000, 0.2963100000, 0.3075200000, 0.3240510000, 0.3495680000, 0.4605920000, 0.7810380000", \
            "0.3176390000, 0.3195170000, 0.3223450000, 0.3263820000, 0.3320130000, 0.3399100000, 0.3511440000, 0.3676750000, 0.3932000000, 0.5042270000, 0.8248480000", \
            "0.3731850000, 0.3750780000, 0.3778910000, 0.3819330000, 0.3875610000, 0.3954620000, 0.4066900000, 0.4232290000, 0.4487530000, 0.5597700000, 0.8803620000", \
            "0.4439170000, 0.4458060000, 0.4486130000, 0.4526650000, 0.4583300000, 0.4662290000, 0.4774700000, 0.4940060000, 0.5195480000, 0.6306600000, 0.9510970000", \
            "0.5349370000, 0.5368500000, 0.5396460000, 0.5436950000, 0.5493700000, 0.5572820000, 0.5685290000, 0.5850940000, 0.6106390000, 0.7217630000, 1.0424100000");
        }
        fall_transition ("delay_GATE_N_Q_falling_edge") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008530182, 0.0014552800, 0.0024827548, 0.0042356600, 0.0072261774, 0.0123281000, 0.0210321647, 0.0358816000, 0.1044350000, 0.3039650000");
          values ("0.0131219000, 0.0142222000, 0.0158673000, 0.0183404000, 0.0221556000, 0.0282717000, 0.0383426000, 0.0552428000, 0.0845293000, 0.2260500000, 0.6471130000", \
            "0.0131283000, 0.0142195000, 0.0158682000, 0.0183413000, 0.0221415000, 0.0282698000, 0.0383427000, 0.0552490000, 0.0845494000, 0.2260610000, 0.6471050000", \
            "0.0131223000, 0.0142230000, 0.0158690000, 0.0183361000, 0.0221509000, 0.0282733000, 0.0383441000, 0.0552468000, 0.0845291000, 0.2261070000, 0.6471530000", \
            "0.0131413000, 0.0142133000, 0.0158687000, 0.0183423000, 0.0221743000, 0.0282787000, 0.0383115000, 0.0552493000, 0.0845486000, 0.2260680000, 0.6472860000", \
            "0.0131461000, 0.0142339000, 0.0158849000, 0.0183601000, 0.0221931000, 0.0282924000, 0.0383576000, 0.0552529000, 0.0845364000, 0.2260730000, 0.6472130000", \
            "0.0131573000, 0.0142553000, 0.0159063000, 0.0183845000, 0.0221784000, 0.0283239000, 0.0383784000, 0.0552752000, 0.0845327000, 0.2260580000, 0.6472100000", \
            "0.0131950000, 0.0142872000, 0.0159449000, 0.0184205000, 0.0222160000, 0.0283234000, 0.0383890000, 0.0552864000, 0.0845557000, 0.2260940000, 0.6471800000", \
            "0.0132420000, 0.0143326000, 0.0159927000, 0.0184732000, 0.0222696000, 0.0283771000, 0.0384339000, 0.0553285000, 0.0845757000, 0.2260690000, 0.6472280000", \
            "0.0133145000, 0.0143899000, 0.0160562000, 0.0185367000, 0.0223290000, 0.0284174000, 0.0384956000, 0.0553608000, 0.0846042000, 0.2260750000, 0.6472230000");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_D_Q_combinational") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008530182, 0.0014552800, 0.0024827548, 0.0042356600, 0.0072261774, 0.0123281000, 0.0210321647, 0.0358816000, 0.1044350000, 0.3039650000");
          values ("0.2229840000, 0.2250710000, 0.2282890000, 0.2331890000, 0.2407410000, 0.2526900000, 0.2722530000, 0.3049940000, 0.3603590000, 0.6134570000, 1.3479000000", \
            "0.2271970000, 0.2292850000, 0.2325190000, 0.2374210000, 0.2449890000, 0.2569310000, 0.2764800000, 0.3092160000, 0.3645780000, 0.6176160000, 1.3522800000", \
            "0.2359780000, 0.2380620000, 0.2412840000, 0.2462010000, 0.2537640000, 0.2656970000, 0.2852560000, 0.3179880000, 0.3733460000, 0.6263700000, 1.3608900000", \
            "0.2483220000, 0.2504210000, 0.2536380000, 0.2585510000, 0.2661060000, 0.2780500000, 0.2976080000, 0.3303680000, 0.3856990000, 0.6391170000, 1.3733300000", \
            "0.2623890000, 0.2644780000, 0.2676810000, 0.2725990000, 0.2801570000, 0.2921070000, 0.3116520000, 0.3443910000, 0.3997810000, 0.6528540000, 1.3875300000", \
            "0.2682170000, 0.2703020000, 0.2735200000, 0.2784220000, 0.2859820000, 0.2979390000, 0.3174800000, 0.3502170000, 0.4055130000, 0.6589300000, 1.3932800000", \
            "0.2711570000, 0.2732370000, 0.2764680000, 0.2813750000, 0.2889540000, 0.3008850000, 0.3204420000, 0.3531680000, 0.4085520000, 0.6615990000, 1.3961800000", \
            "0.2683770000, 0.2704680000, 0.2736940000, 0.2785910000, 0.2861630000, 0.2981040000, 0.3176500000, 0.3504160000, 0.4057370000, 0.6591760000, 1.3935100000", \
            "0.2553800000, 0.2574680000, 0.2606760000, 0.2656040000, 0.2731540000, 0.2850860000, 0.3046360000, 0.3373860000, 0.3927180000, 0.6457760000, 1.3803400000");
        }
        rise_transition ("delay_D_Q_combinational") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008530182, 0.0014552800, 0.0024827548, 0.0042356600, 0.0072261774, 0.0123281000, 0.0210321647, 0.0358816000, 0.1044350000, 0.3039650000");
          values ("0.0145580000, 0.0162181000, 0.0189718000, 0.0237963000, 0.0320569000, 0.0467769000, 0.0728691000, 0.1179630000, 0.1956300000, 0.5556970000, 1.6018100000", \
            "0.0145791000, 0.0162039000, 0.0189607000, 0.0237662000, 0.0320972000, 0.0467725000, 0.0728072000, 0.1181480000, 0.1960060000, 0.5560610000, 1.6022400000", \
            "0.0145710000, 0.0162136000, 0.0189389000, 0.0238013000, 0.0320592000, 0.0468046000, 0.0728348000, 0.1181500000, 0.1959850000, 0.5552810000, 1.6016300000", \
            "0.0145048000, 0.0162218000, 0.0189833000, 0.0237988000, 0.0320915000, 0.0468513000, 0.0727060000, 0.1181480000, 0.1956210000, 0.5562090000, 1.6019000000", \
            "0.0144777000, 0.0162012000, 0.0189733000, 0.0237678000, 0.0321036000, 0.0468059000, 0.0728488000, 0.1181500000, 0.1960040000, 0.5561160000, 1.6024400000", \
            "0.0145134000, 0.0162163000, 0.0189762000, 0.0238033000, 0.0321034000, 0.0468027000, 0.0726909000, 0.1178980000, 0.1957870000, 0.5558090000, 1.6022300000", \
            "0.0145485000, 0.0162101000, 0.0189436000, 0.0238018000, 0.0320936000, 0.0467690000, 0.0727511000, 0.1181570000, 0.1955690000, 0.5550950000, 1.6020900000", \
            "0.0145791000, 0.0162026000, 0.0189823000, 0.0237988000, 0.0320951000, 0.0467814000, 0.0727885000, 0.1181200000, 0.1957400000, 0.5555390000, 1.6025300000", \
            "0.0145053000, 0.0162450000, 0.0189913000, 0.0238101000, 0.0320684000, 0.0467786000, 0.0727491000, 0.1181500000, 0.1959360000, 0.5556640000, 1.6021900000");
        }
        cell_fall ("delay_D_Q_combinational") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008530182, 0.0014552800, 0.0024827548, 0.0042356600, 0.0072261774, 0.0123281000, 0.0210321647, 0.0358816000, 0.1044350000, 0.3039650000");
          values ("0.1545070000, 0.1563520000, 0.1590590000, 0.1630070000, 0.1685890000, 0.1764490000, 0.1876580000, 0.2041820000, 0.2297240000, 0.3408280000, 0.6601770000", \
            "0.1598030000, 0.1616190000, 0.1643460000, 0.1682980000, 0.1738820000, 0.1817360000, 0.1929580000, 0.2094680000, 0.2350120000, 0.3461770000, 0.6653660000", \
            "0.1733430000, 0.1751760000, 0.1779070000, 0.1818350000, 0.1874260000, 0.1952860000, 0.2064960000, 0.2230220000, 0.2485430000, 0.3596770000, 0.6791790000", \
            "0.2027750000, 0.2046040000, 0.2073370000, 0.2112560000, 0.2168600000, 0.2246930000, 0.2359220000, 0.2524440000, 0.2779760000, 0.3891330000, 0.7089680000", \
            "0.2523260000, 0.2541520000, 0.2568750000, 0.2608260000, 0.2663980000, 0.2742480000, 0.2854580000, 0.3019960000, 0.3275220000, 0.4386840000, 0.7588750000", \
            "0.2877840000, 0.2896170000, 0.2923230000, 0.2962760000, 0.3018560000, 0.3097170000, 0.3209290000, 0.3374290000, 0.3629770000, 0.4740700000, 0.7945290000", \
            "0.3333080000, 0.3351340000, 0.3378560000, 0.3417940000, 0.3473970000, 0.3552600000, 0.3664580000, 0.3829840000, 0.4085200000, 0.5196170000, 0.8403030000", \
            "0.3925930000, 0.3944170000, 0.3971390000, 0.4010720000, 0.4066720000, 0.4145520000, 0.4257650000, 0.4422570000, 0.4678290000, 0.5789630000, 0.8995030000", \
            "0.4713040000, 0.4731220000, 0.4758330000, 0.4798160000, 0.4853910000, 0.4932500000, 0.5044860000, 0.5210010000, 0.5465410000, 0.6576780000, 0.9783750000");
        }
        fall_transition ("delay_D_Q_combinational") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
          index_2 ("0.0005000000, 0.0008530182, 0.0014552800, 0.0024827548, 0.0042356600, 0.0072261774, 0.0123281000, 0.0210321647, 0.0358816000, 0.1044350000, 0.3039650000");
          values ("0.0127027000, 0.0137652000, 0.0154324000, 0.0179438000, 0.0218468000, 0.0280407000, 0.0381793000, 0.0551391000, 0.0844793000, 0.2260690000, 0.6473070000", \
            "0.0127000000, 0.0137924000, 0.0154123000, 0.0179495000, 0.0218488000, 0.0280538000, 0.0381780000, 0.0551519000, 0.0844835000, 0.2260630000, 0.6471730000", \
            "0.0127086000, 0.0137793000, 0.0154251000, 0.0179439000, 0.0218546000, 0.0280331000, 0.0381730000, 0.0551544000, 0.0844842000, 0.2260470000, 0.6472110000", \
            "0.0126910000, 0.0137724000, 0.0154174000, 0.0179653000, 0.0218344000, 0.0280702000, 0.0381651000, 0.0551553000, 0.0844789000, 0.2260540000, 0.6471840000", \
            "0.0127044000, 0.0137815000, 0.0154256000, 0.0179637000, 0.0218532000, 0.0280756000, 0.0381949000, 0.0551560000, 0.0844880000, 0.2260570000, 0.6472240000", \
            "0.0127276000, 0.0137879000, 0.0154360000, 0.0179756000, 0.0218675000, 0.0280449000, 0.0381855000, 0.0551495000, 0.0844901000, 0.2260550000, 0.6472990000", \
            "0.0127263000, 0.0138298000, 0.0154620000, 0.0179734000, 0.0218555000, 0.0280708000, 0.0382063000, 0.0551635000, 0.0844849000, 0.2260660000, 0.6471800000", \
            "0.0127484000, 0.0138263000, 0.0154754000, 0.0179909000, 0.0218760000, 0.0281103000, 0.0382081000, 0.0551680000, 0.0844862000, 0.2260590000, 0.6472360000", \
            "0.0127563000, 0.0138404000, 0.0155071000, 0.0180186000, 0.0219144000, 0.0280919000, 0.0382399000, 0.0551858000, 0.0845039000, 0.2260580000, 0.6473160000");
        }
      }
    }
  }
}
