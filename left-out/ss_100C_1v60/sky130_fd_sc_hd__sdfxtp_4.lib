/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__sdfxtp_4 --corner ss_100C_1v60 on 8 workers at commit e87cad18d24a; inputs sha256 fba52bb19aeda02a3c17e9755c081072cee14c86d901441b85e7ac7bf4e4f893 (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ss (the files that define sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8), ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__ss_100C_1v60.lib, area from the kit's LEF. */
library ("gipicap_ss_100C_1v60_sky130_fd_sc_hd__sdfxtp_4") {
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
    index_2 ("0.0005000000, 0.0009532917, 0.0018175300, 0.0034652801, 0.0066068600, 0.0125965468, 0.0240164000, 0.0457893060, 0.0873012000, 0.1664472487, 0.3173460000, 0.6050461348, 1.1535700000");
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
      capacitance : 0.0012873550;
      rise_capacitance : 0.0012873600;
      fall_capacitance : 0.0012873500;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0012873150;
      rise_capacitance : 0.0012873100;
      fall_capacitance : 0.0012873200;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCD") {
      direction : "input";
      capacitance : 0.0012263250;
      rise_capacitance : 0.0012263200;
      fall_capacitance : 0.0012263300;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCE") {
      direction : "input";
      capacitance : 0.0025550400;
      rise_capacitance : 0.0025550400;
      fall_capacitance : 0.0025550400;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.4148550311;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009532917, 0.0018175300, 0.0034652801, 0.0066068600, 0.0125965468, 0.0240164000, 0.0457893060, 0.0873012000, 0.1664472487, 0.3173460000, 0.6050461348, 1.1535700000");
          values ("0.3265480000, 0.3290760000, 0.3333980000, 0.3406210000, 0.3522740000, 0.3711350000, 0.4030170000, 0.4601910000, 0.5671090000, 0.7693630000, 1.1539600000, 1.8864500000, 3.2827100000", \
            "0.3340490000, 0.3365670000, 0.3408770000, 0.3481250000, 0.3597130000, 0.3785810000, 0.4104540000, 0.4676860000, 0.5744840000, 0.7769560000, 1.1615800000, 1.8938300000, 3.2902900000", \
            "0.3551810000, 0.3576840000, 0.3620540000, 0.3692230000, 0.3808940000, 0.3997490000, 0.4316390000, 0.4887760000, 0.5957630000, 0.7980620000, 1.1825300000, 1.9151000000, 3.3114000000", \
            "0.4091590000, 0.4116820000, 0.4160170000, 0.4232350000, 0.4348830000, 0.4537590000, 0.4856520000, 0.5428020000, 0.6496680000, 0.8520910000, 1.2367100000, 1.9689300000, 3.3654700000", \
            "0.4519130000, 0.4543860000, 0.4587570000, 0.4659730000, 0.4776490000, 0.4964720000, 0.5283940000, 0.5855720000, 0.6925030000, 0.8947410000, 1.2795100000, 2.0118400000, 3.4082500000", \
            "0.5069500000, 0.5095090000, 0.5138380000, 0.5210500000, 0.5326720000, 0.5515490000, 0.5834730000, 0.6406930000, 0.7474520000, 0.9499320000, 1.3346600000, 2.0669700000, 3.4634300000", \
            "0.5771440000, 0.5796870000, 0.5840530000, 0.5912550000, 0.6029190000, 0.6217960000, 0.6536450000, 0.7108370000, 0.8177570000, 1.0201400000, 1.4048400000, 2.1370700000, 3.5335500000", \
            "0.6633910000, 0.6659340000, 0.6702760000, 0.6775050000, 0.6891490000, 0.7080390000, 0.7399200000, 0.7970980000, 0.9040190000, 1.1064800000, 1.4906900000, 2.2234900000, 3.6199300000", \
            "0.7640220000, 0.7665760000, 0.7709130000, 0.7781520000, 0.7898040000, 0.8087140000, 0.8405720000, 0.8977700000, 1.0046700000, 1.2071600000, 1.5917900000, 2.3242200000, 3.7206700000", \
            "0.8706020000, 0.8731460000, 0.8775450000, 0.8847860000, 0.8964740000, 0.9153830000, 0.9472040000, 1.0044700000, 1.1113500000, 1.3138400000, 1.6985200000, 2.4310100000, 3.8274600000");
        }
        rise_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009532917, 0.0018175300, 0.0034652801, 0.0066068600, 0.0125965468, 0.0240164000, 0.0457893060, 0.0873012000, 0.1664472487, 0.3173460000, 0.6050461348, 1.1535700000");
          values ("0.0236408000, 0.0254593000, 0.0285582000, 0.0343602000, 0.0448683000, 0.0645188000, 0.1027420000, 0.1786230000, 0.3264780000, 0.6100770000, 1.1509300000, 2.1804200000, 4.1443800000", \
            "0.0236525000, 0.0254657000, 0.0285521000, 0.0343602000, 0.0448806000, 0.0645585000, 0.1028310000, 0.1786060000, 0.3264900000, 0.6101270000, 1.1510100000, 2.1803900000, 4.1443600000", \
            "0.0236470000, 0.0254396000, 0.0285568000, 0.0343422000, 0.0448655000, 0.0645487000, 0.1028250000, 0.1786170000, 0.3265010000, 0.6100820000, 1.1508500000, 2.1804600000, 4.1441400000", \
            "0.0236223000, 0.0254298000, 0.0285711000, 0.0343655000, 0.0448696000, 0.0645530000, 0.1028190000, 0.1786040000, 0.3264920000, 0.6100790000, 1.1511500000, 2.1803300000, 4.1443600000", \
            "0.0236835000, 0.0254735000, 0.0285571000, 0.0343681000, 0.0448373000, 0.0644741000, 0.1028000000, 0.1786240000, 0.3265100000, 0.6102280000, 1.1509900000, 2.1803200000, 4.1443000000", \
            "0.0236732000, 0.0254505000, 0.0285492000, 0.0343826000, 0.0448266000, 0.0645398000, 0.1028070000, 0.1786320000, 0.3264950000, 0.6102400000, 1.1502800000, 2.1800500000, 4.1443600000", \
            "0.0236528000, 0.0254692000, 0.0285802000, 0.0343502000, 0.0448440000, 0.0645760000, 0.1027450000, 0.1786310000, 0.3264360000, 0.6093390000, 1.1504900000, 2.1801400000, 4.1444100000", \
            "0.0236811000, 0.0254996000, 0.0286024000, 0.0344073000, 0.0449206000, 0.0645824000, 0.1028550000, 0.1786410000, 0.3264950000, 0.6096750000, 1.1511300000, 2.1804700000, 4.1444000000", \
            "0.0237758000, 0.0255799000, 0.0286578000, 0.0344426000, 0.0449689000, 0.0646187000, 0.1027790000, 0.1786480000, 0.3264970000, 0.6099930000, 1.1505800000, 2.1805000000, 4.1443600000", \
            "0.0239512000, 0.0256504000, 0.0288730000, 0.0346258000, 0.0451311000, 0.0647568000, 0.1029110000, 0.1786580000, 0.3264940000, 0.6095060000, 1.1506400000, 2.1804800000, 4.1442900000");
        }
        cell_fall ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009532917, 0.0018175300, 0.0034652801, 0.0066068600, 0.0125965468, 0.0240164000, 0.0457893060, 0.0873012000, 0.1664472487, 0.3173460000, 0.6050461348, 1.1535700000");
          values ("0.3146410000, 0.3171050000, 0.3212510000, 0.3279920000, 0.3381940000, 0.3533380000, 0.3757320000, 0.4100770000, 0.4662200000, 0.5652920000, 0.7502340000, 1.1017200000, 1.7711600000", \
            "0.3220350000, 0.3245060000, 0.3286510000, 0.3353930000, 0.3455890000, 0.3607520000, 0.3831390000, 0.4174900000, 0.4736200000, 0.5727020000, 0.7576800000, 1.1091400000, 1.7785400000", \
            "0.3435430000, 0.3460110000, 0.3501870000, 0.3569170000, 0.3671220000, 0.3822430000, 0.4046500000, 0.4390050000, 0.4951310000, 0.5941820000, 0.7791260000, 1.1305400000, 1.8000800000", \
            "0.3969310000, 0.3994150000, 0.4035860000, 0.4102850000, 0.4205150000, 0.4356260000, 0.4580090000, 0.4923930000, 0.5484790000, 0.6475910000, 0.8325070000, 1.1839400000, 1.8535100000", \
            "0.4378460000, 0.4403350000, 0.4444490000, 0.4511660000, 0.4614280000, 0.4765410000, 0.4989460000, 0.5333190000, 0.5894170000, 0.6884480000, 0.8733450000, 1.2247800000, 1.8944000000", \
            "0.4905130000, 0.4929220000, 0.4971280000, 0.5038600000, 0.5140740000, 0.5292450000, 0.5516230000, 0.5859620000, 0.6420990000, 0.7410810000, 0.9260850000, 1.2775500000, 1.9471300000", \
            "0.5563330000, 0.5588640000, 0.5629850000, 0.5696840000, 0.5799750000, 0.5950630000, 0.6175310000, 0.6518250000, 0.7079710000, 0.8070340000, 0.9919720000, 1.3434000000, 2.0129700000", \
            "0.6343420000, 0.6368040000, 0.6409920000, 0.6477200000, 0.6579440000, 0.6731060000, 0.6954710000, 0.7298420000, 0.7859310000, 0.8850570000, 1.0700100000, 1.4213800000, 2.0909700000", \
            "0.7184580000, 0.7208800000, 0.7250670000, 0.7318030000, 0.7420300000, 0.7571910000, 0.7795780000, 0.8139690000, 0.8700580000, 0.9691630000, 1.1541900000, 1.5055900000, 2.1751300000", \
            "0.7944590000, 0.7969370000, 0.8011080000, 0.8078380000, 0.8180820000, 0.8332030000, 0.8556400000, 0.8900060000, 0.9461050000, 1.0451400000, 1.2300100000, 1.5815900000, 2.2511900000");
        }
        fall_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009532917, 0.0018175300, 0.0034652801, 0.0066068600, 0.0125965468, 0.0240164000, 0.0457893060, 0.0873012000, 0.1664472487, 0.3173460000, 0.6050461348, 1.1535700000");
          values ("0.0257241000, 0.0270645000, 0.0293796000, 0.0332094000, 0.0393486000, 0.0496786000, 0.0676536000, 0.1003660000, 0.1628890000, 0.2863430000, 0.5290060000, 0.9970510000, 1.8898200000", \
            "0.0257158000, 0.0270499000, 0.0293848000, 0.0332054000, 0.0393637000, 0.0496553000, 0.0676763000, 0.1003530000, 0.1628890000, 0.2863410000, 0.5290060000, 0.9970380000, 1.8903700000", \
            "0.0257065000, 0.0270477000, 0.0293888000, 0.0332078000, 0.0393721000, 0.0496776000, 0.0676813000, 0.1003420000, 0.1628730000, 0.2863430000, 0.5289440000, 0.9970470000, 1.8900500000", \
            "0.0257317000, 0.0270474000, 0.0293894000, 0.0332202000, 0.0393828000, 0.0497008000, 0.0676564000, 0.1003860000, 0.1628960000, 0.2862960000, 0.5289680000, 0.9970540000, 1.8898200000", \
            "0.0257337000, 0.0270642000, 0.0293982000, 0.0332250000, 0.0393875000, 0.0496731000, 0.0676688000, 0.1003990000, 0.1628830000, 0.2863440000, 0.5289800000, 0.9970520000, 1.8903700000", \
            "0.0257376000, 0.0270833000, 0.0294059000, 0.0332264000, 0.0393890000, 0.0496877000, 0.0676733000, 0.1003810000, 0.1629200000, 0.2863110000, 0.5289910000, 0.9970200000, 1.8901100000", \
            "0.0257304000, 0.0270727000, 0.0294077000, 0.0332388000, 0.0393931000, 0.0497022000, 0.0676652000, 0.1004000000, 0.1628960000, 0.2863410000, 0.5289740000, 0.9970420000, 1.8903000000", \
            "0.0257490000, 0.0270960000, 0.0294190000, 0.0332441000, 0.0394072000, 0.0497080000, 0.0676726000, 0.1003490000, 0.1628800000, 0.2863440000, 0.5290050000, 0.9969550000, 1.8903600000", \
            "0.0257611000, 0.0271062000, 0.0294377000, 0.0332709000, 0.0394257000, 0.0497319000, 0.0676870000, 0.1004250000, 0.1629110000, 0.2863470000, 0.5290060000, 0.9970020000, 1.8901400000", \
            "0.0257681000, 0.0270889000, 0.0294433000, 0.0332685000, 0.0394357000, 0.0497425000, 0.0676919000, 0.1004080000, 0.1629000000, 0.2862160000, 0.5289510000, 0.9970000000, 1.8901900000");
        }
      }
    }
  }
}
