/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__edfxtp_1 --corner ss_100C_1v60 on 8 workers at commit e87cad18d24a; inputs sha256 9e086dd35c336aa99267b207bc6ca36868f0e80288985f0a8e9ca690e69f9996 (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ss (the files that define sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8), ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__ss_100C_1v60.lib, area from the kit's LEF. */
library ("gipicap_ss_100C_1v60_sky130_fd_sc_hd__edfxtp_1") {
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
    index_1 ("0.0100000000, 0.0167847252, 0.0281727000, 0.0472871020, 0.0793701000, 0.1332205313, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
    index_2 ("0.0005000000, 0.0008654565, 0.0014980300, 0.0025929661, 0.0044882100, 0.0077687167, 0.0134470000, 0.0232756113, 0.0402881000, 0.0697353239, 0.1207060000, 0.3616430000");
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
      capacitance : 0.0012873400;
      rise_capacitance : 0.0012873300;
      fall_capacitance : 0.0012873500;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0012872750;
      rise_capacitance : 0.0012872700;
      fall_capacitance : 0.0012872800;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("DE") {
      direction : "input";
      capacitance : 0.0024051650;
      rise_capacitance : 0.0024051300;
      fall_capacitance : 0.0024052000;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.1037057590;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0167847252, 0.0281727000, 0.0472871020, 0.0793701000, 0.1332205313, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0008654565, 0.0014980300, 0.0025929661, 0.0044882100, 0.0077687167, 0.0134470000, 0.0232756113, 0.0402881000, 0.0697353239, 0.1207060000, 0.3616430000");
          values ("0.2460740000, 0.2532010000, 0.2638810000, 0.2798440000, 0.3039980000, 0.3419740000, 0.4035250000, 0.5054130000, 0.6795400000, 0.9803430000, 1.4996700000, 3.9534200000", \
            "0.2488020000, 0.2559440000, 0.2666220000, 0.2825760000, 0.3067510000, 0.3447170000, 0.4062740000, 0.5081170000, 0.6825370000, 0.9831060000, 1.5024300000, 3.9561800000", \
            "0.2535320000, 0.2606440000, 0.2713360000, 0.2872800000, 0.3114330000, 0.3494230000, 0.4109740000, 0.5128220000, 0.6870700000, 0.9877820000, 1.5071200000, 3.9608700000", \
            "0.2615170000, 0.2686100000, 0.2793210000, 0.2952600000, 0.3194130000, 0.3574150000, 0.4189660000, 0.5207850000, 0.6949720000, 0.9958920000, 1.5151100000, 3.9688500000", \
            "0.2750790000, 0.2822680000, 0.2929720000, 0.3089250000, 0.3329990000, 0.3710260000, 0.4326010000, 0.5345220000, 0.7086400000, 1.0094900000, 1.5287400000, 3.9825500000", \
            "0.2974750000, 0.3046090000, 0.3153090000, 0.3312520000, 0.3554010000, 0.3933190000, 0.4549270000, 0.5568300000, 0.7310030000, 1.0318400000, 1.5510100000, 4.0048300000", \
            "0.3290470000, 0.3361390000, 0.3467970000, 0.3627780000, 0.3869450000, 0.4248910000, 0.4864500000, 0.5883920000, 0.7625090000, 1.0634000000, 1.5825800000, 4.0364600000", \
            "0.3701910000, 0.3772850000, 0.3880040000, 0.4039580000, 0.4281000000, 0.4660820000, 0.5276730000, 0.6295770000, 0.8039050000, 1.1046100000, 1.6238700000, 4.0777000000", \
            "0.4229660000, 0.4301070000, 0.4408030000, 0.4567550000, 0.4808520000, 0.5188840000, 0.5804560000, 0.6824070000, 0.8567500000, 1.1572200000, 1.6767000000, 4.1306100000", \
            "0.4888850000, 0.4960210000, 0.5066420000, 0.5226980000, 0.5468010000, 0.5848110000, 0.6463310000, 0.7482940000, 0.9223570000, 1.2233300000, 1.7426900000, 4.1966000000", \
            "0.5669380000, 0.5741610000, 0.5848030000, 0.6008120000, 0.6248970000, 0.6628810000, 0.7245240000, 0.8265070000, 1.0007500000, 1.3015200000, 1.8208800000, 4.2748400000", \
            "0.6515760000, 0.6586870000, 0.6693980000, 0.6853920000, 0.7095340000, 0.7474950000, 0.8091590000, 0.9110770000, 1.0855300000, 1.3861200000, 1.9055600000, 4.3595100000", \
            "0.7288670000, 0.7360040000, 0.7467050000, 0.7627480000, 0.7869300000, 0.8249460000, 0.8865510000, 0.9884900000, 1.1628600000, 1.4637500000, 1.9830800000, 4.4371000000");
        }
        rise_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0167847252, 0.0281727000, 0.0472871020, 0.0793701000, 0.1332205313, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0008654565, 0.0014980300, 0.0025929661, 0.0044882100, 0.0077687167, 0.0134470000, 0.0232756113, 0.0402881000, 0.0697353239, 0.1207060000, 0.3616430000");
          values ("0.0315571000, 0.0371922000, 0.0466006000, 0.0618531000, 0.0879383000, 0.1333350000, 0.2119040000, 0.3498080000, 0.5918550000, 1.0126500000, 1.7432700000, 5.1935800000", \
            "0.0315347000, 0.0373527000, 0.0465997000, 0.0617947000, 0.0880798000, 0.1333370000, 0.2119030000, 0.3498360000, 0.5909380000, 1.0122900000, 1.7432500000, 5.1935700000", \
            "0.0314862000, 0.0372540000, 0.0465959000, 0.0618771000, 0.0879542000, 0.1333180000, 0.2119030000, 0.3498340000, 0.5917380000, 1.0126900000, 1.7432700000, 5.1935700000", \
            "0.0316240000, 0.0371965000, 0.0466007000, 0.0618650000, 0.0880289000, 0.1332990000, 0.2118990000, 0.3498360000, 0.5918410000, 1.0126700000, 1.7432600000, 5.1935100000", \
            "0.0315717000, 0.0372352000, 0.0466016000, 0.0618675000, 0.0880808000, 0.1333080000, 0.2119040000, 0.3496700000, 0.5917010000, 1.0125900000, 1.7432800000, 5.1936200000", \
            "0.0315739000, 0.0372002000, 0.0465983000, 0.0618304000, 0.0880802000, 0.1333400000, 0.2119050000, 0.3496970000, 0.5919410000, 1.0138500000, 1.7432900000, 5.1935300000", \
            "0.0315557000, 0.0372009000, 0.0466338000, 0.0618765000, 0.0879671000, 0.1332690000, 0.2118700000, 0.3497110000, 0.5919370000, 1.0137000000, 1.7432900000, 5.1936000000", \
            "0.0315281000, 0.0372548000, 0.0465718000, 0.0618829000, 0.0880862000, 0.1332830000, 0.2119040000, 0.3494940000, 0.5915770000, 1.0126300000, 1.7432900000, 5.1935700000", \
            "0.0314958000, 0.0372021000, 0.0466097000, 0.0618871000, 0.0879386000, 0.1332880000, 0.2116180000, 0.3496510000, 0.5908150000, 1.0140800000, 1.7423100000, 5.1936700000", \
            "0.0316607000, 0.0372212000, 0.0466576000, 0.0618084000, 0.0880387000, 0.1333830000, 0.2118830000, 0.3501860000, 0.5915320000, 1.0136700000, 1.7424400000, 5.1936500000", \
            "0.0315250000, 0.0372487000, 0.0466853000, 0.0619199000, 0.0881055000, 0.1333010000, 0.2118770000, 0.3495230000, 0.5914620000, 1.0122700000, 1.7432500000, 5.1936000000", \
            "0.0316885000, 0.0374557000, 0.0467117000, 0.0619064000, 0.0880921000, 0.1334400000, 0.2119130000, 0.3495880000, 0.5916970000, 1.0124100000, 1.7428900000, 5.1935900000", \
            "0.0316176000, 0.0374776000, 0.0468067000, 0.0621017000, 0.0881762000, 0.1335370000, 0.2119880000, 0.3499000000, 0.5917910000, 1.0137000000, 1.7432700000, 5.1936900000");
        }
        cell_fall ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0167847252, 0.0281727000, 0.0472871020, 0.0793701000, 0.1332205313, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0008654565, 0.0014980300, 0.0025929661, 0.0044882100, 0.0077687167, 0.0134470000, 0.0232756113, 0.0402881000, 0.0697353239, 0.1207060000, 0.3616430000");
          values ("0.3710610000, 0.3809440000, 0.3950590000, 0.4145110000, 0.4411350000, 0.4774190000, 0.5267720000, 0.5942410000, 0.6920970000, 0.8444830000, 1.0965400000, 2.2732700000", \
            "0.3739620000, 0.3838240000, 0.3979240000, 0.4174100000, 0.4439860000, 0.4803020000, 0.5296530000, 0.5970740000, 0.6949850000, 0.8473490000, 1.0994500000, 2.2761600000", \
            "0.3785870000, 0.3885120000, 0.4025860000, 0.4220850000, 0.4486490000, 0.4849700000, 0.5343280000, 0.6017640000, 0.6996420000, 0.8520200000, 1.1041300000, 2.2808500000", \
            "0.3863970000, 0.3961380000, 0.4101900000, 0.4296000000, 0.4561730000, 0.4925090000, 0.5419150000, 0.6093480000, 0.7071660000, 0.8595830000, 1.1116900000, 2.2884200000", \
            "0.3989350000, 0.4086850000, 0.4227080000, 0.4422380000, 0.4686850000, 0.5050280000, 0.5544600000, 0.6219010000, 0.7197450000, 0.8720100000, 1.1242500000, 2.3009500000", \
            "0.4196940000, 0.4293610000, 0.4434770000, 0.4628670000, 0.4894660000, 0.5257150000, 0.5750580000, 0.6425490000, 0.7403920000, 0.8927360000, 1.1449400000, 2.3217300000", \
            "0.4495960000, 0.4593610000, 0.4734770000, 0.4929090000, 0.5194990000, 0.5557570000, 0.6051030000, 0.6725520000, 0.7703120000, 0.9227000000, 1.1747900000, 2.3519000000", \
            "0.4901270000, 0.5000490000, 0.5140880000, 0.5335410000, 0.5599750000, 0.5962550000, 0.6456830000, 0.7130200000, 0.8108690000, 0.9632360000, 1.2153300000, 2.3926400000", \
            "0.5434870000, 0.5533180000, 0.5672630000, 0.5867490000, 0.6133150000, 0.6495900000, 0.6988690000, 0.7661910000, 0.8641480000, 1.0165200000, 1.2684800000, 2.4460200000", \
            "0.6111920000, 0.6208730000, 0.6349850000, 0.6544360000, 0.6809940000, 0.7172400000, 0.7666750000, 0.8341050000, 0.9319330000, 1.0843600000, 1.3364000000, 2.5139200000", \
            "0.6949850000, 0.7048660000, 0.7189570000, 0.7383990000, 0.7649570000, 0.8012690000, 0.8505870000, 0.9179500000, 1.0159400000, 1.1683400000, 1.4205000000, 2.5979800000", \
            "0.7944800000, 0.8043450000, 0.8184500000, 0.8379510000, 0.8644630000, 0.9007160000, 0.9500400000, 1.0175300000, 1.1154600000, 1.2679000000, 1.5202100000, 2.6977500000", \
            "0.9029580000, 0.9128800000, 0.9271010000, 0.9466200000, 0.9731810000, 1.0095400000, 1.0589200000, 1.1265400000, 1.2245700000, 1.3771400000, 1.6293800000, 2.8069800000");
        }
        fall_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0167847252, 0.0281727000, 0.0472871020, 0.0793701000, 0.1332205313, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0008654565, 0.0014980300, 0.0025929661, 0.0044882100, 0.0077687167, 0.0134470000, 0.0232756113, 0.0402881000, 0.0697353239, 0.1207060000, 0.3616430000");
          values ("0.0538329000, 0.0590811000, 0.0669404000, 0.0786465000, 0.0956204000, 0.1207070000, 0.1571660000, 0.2144020000, 0.3125950000, 0.4894230000, 0.8096450000, 2.3712300000", \
            "0.0537542000, 0.0590394000, 0.0669510000, 0.0786271000, 0.0956171000, 0.1205840000, 0.1571540000, 0.2144410000, 0.3126620000, 0.4896190000, 0.8096330000, 2.3708600000", \
            "0.0537501000, 0.0589762000, 0.0669586000, 0.0786272000, 0.0956150000, 0.1207100000, 0.1571530000, 0.2144300000, 0.3125760000, 0.4896200000, 0.8096520000, 2.3708600000", \
            "0.0537240000, 0.0591797000, 0.0667663000, 0.0786443000, 0.0956829000, 0.1206790000, 0.1571500000, 0.2144460000, 0.3126600000, 0.4896210000, 0.8096090000, 2.3712200000", \
            "0.0536408000, 0.0591331000, 0.0671181000, 0.0786303000, 0.0956788000, 0.1206090000, 0.1571190000, 0.2144230000, 0.3126620000, 0.4896440000, 0.8096580000, 2.3712500000", \
            "0.0536821000, 0.0591245000, 0.0670589000, 0.0786408000, 0.0956698000, 0.1206330000, 0.1571500000, 0.2143630000, 0.3126670000, 0.4896180000, 0.8097740000, 2.3712400000", \
            "0.0538402000, 0.0589443000, 0.0670436000, 0.0786457000, 0.0955876000, 0.1206690000, 0.1571490000, 0.2144080000, 0.3126560000, 0.4896230000, 0.8097710000, 2.3712600000", \
            "0.0538365000, 0.0590824000, 0.0670314000, 0.0786326000, 0.0956906000, 0.1206380000, 0.1571600000, 0.2143940000, 0.3126600000, 0.4896210000, 0.8096100000, 2.3712600000", \
            "0.0538319000, 0.0590965000, 0.0669053000, 0.0787049000, 0.0956319000, 0.1207760000, 0.1571710000, 0.2144020000, 0.3126600000, 0.4896470000, 0.8095450000, 2.3712100000", \
            "0.0538254000, 0.0590971000, 0.0671394000, 0.0787489000, 0.0957658000, 0.1207630000, 0.1573080000, 0.2145790000, 0.3127700000, 0.4897260000, 0.8097460000, 2.3711500000", \
            "0.0538365000, 0.0591734000, 0.0671707000, 0.0788622000, 0.0959277000, 0.1209860000, 0.1573970000, 0.2146030000, 0.3128160000, 0.4897360000, 0.8096610000, 2.3712900000", \
            "0.0541220000, 0.0595557000, 0.0674870000, 0.0790145000, 0.0960731000, 0.1210240000, 0.1574960000, 0.2147580000, 0.3129120000, 0.4899250000, 0.8098860000, 2.3705700000", \
            "0.0549040000, 0.0601722000, 0.0681264000, 0.0796367000, 0.0966391000, 0.1215810000, 0.1579390000, 0.2151030000, 0.3131720000, 0.4899050000, 0.8100170000, 2.3710900000");
        }
      }
    }
  }
}
