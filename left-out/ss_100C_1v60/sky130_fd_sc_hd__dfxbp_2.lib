/* Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell sky130_fd_sc_hd__dfxbp_2 --corner ss_100C_1v60 on 8 workers at commit e87cad18d24a; inputs sha256 fc3be005545326107e832a76e55ccd0f021435174e461f828c27e5737df96357 (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and netlist digests). Netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the kit's plain SPICE netlist), models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ss (the files that define sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8), ngspice-45 : Circuit level simulation program. Header values from the kit's sky130_fd_sc_hd__ss_100C_1v60.lib, area from the kit's LEF. */
library ("gipicap_ss_100C_1v60_sky130_fd_sc_hd__dfxbp_2") {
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
    index_2 ("0.0005000000, 0.0009060877, 0.0016419900, 0.0029755679, 0.0053922400, 0.0097716829, 0.0177080000, 0.0320899710, 0.0581526000, 0.1053827231, 0.1909720000, 0.3460741624, 0.6271460000");
  }
  lu_table_template ("delay_CLK_Q_N_rising_edge") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
    index_2 ("0.0005000000, 0.0009118525, 0.0016629500, 0.0030327233, 0.0055307800, 0.0100865054, 0.0183948000, 0.0335466438, 0.0611791000, 0.1115724759, 0.2034750000, 0.3710782412, 0.6767370000");
  }
  cell ("sky130_fd_sc_hd__dfxbp_2") {
    area : 26.2752000000;
    ff ("IQ", "IQ_N") {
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
      capacitance : 0.0012873500;
      rise_capacitance : 0.0012873600;
      fall_capacitance : 0.0012873400;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0010440400;
      rise_capacitance : 0.0010440500;
      fall_capacitance : 0.0010440300;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.2077729530;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009060877, 0.0016419900, 0.0029755679, 0.0053922400, 0.0097716829, 0.0177080000, 0.0320899710, 0.0581526000, 0.1053827231, 0.1909720000, 0.3460741624, 0.6271460000");
          values ("0.3068470000, 0.3104690000, 0.3163560000, 0.3256920000, 0.3405790000, 0.3650240000, 0.4070530000, 0.4818280000, 0.6157720000, 0.8568160000, 1.2928300000, 2.0824400000, 3.5135300000", \
            "0.3143530000, 0.3179940000, 0.3238790000, 0.3332000000, 0.3480620000, 0.3725130000, 0.4145720000, 0.4893000000, 0.6232550000, 0.8641740000, 1.3003200000, 2.0899500000, 3.5210300000", \
            "0.3355950000, 0.3392110000, 0.3451160000, 0.3544760000, 0.3692610000, 0.3937810000, 0.4357330000, 0.5105060000, 0.6444420000, 0.8854090000, 1.3216200000, 2.1112300000, 3.5422700000", \
            "0.3897220000, 0.3933360000, 0.3992390000, 0.4085600000, 0.4234340000, 0.4478800000, 0.4899350000, 0.5647190000, 0.6986320000, 0.9397510000, 1.3757300000, 2.1653300000, 3.5964600000", \
            "0.4323620000, 0.4360840000, 0.4419220000, 0.4512730000, 0.4661370000, 0.4906170000, 0.5326300000, 0.6074110000, 0.7414180000, 0.9822680000, 1.4186200000, 2.2081200000, 3.6392200000", \
            "0.4873900000, 0.4911190000, 0.4969660000, 0.5063090000, 0.5211660000, 0.5457190000, 0.5877080000, 0.6624280000, 0.7964490000, 1.0374900000, 1.4735800000, 2.2631600000, 3.6942400000", \
            "0.5575840000, 0.5611430000, 0.5668850000, 0.5764190000, 0.5913430000, 0.6157330000, 0.6577040000, 0.7325410000, 0.8665580000, 1.1074600000, 1.5437400000, 2.3334500000, 3.7645000000", \
            "0.6436820000, 0.6473270000, 0.6532850000, 0.6626160000, 0.6774470000, 0.7018940000, 0.7439320000, 0.8187190000, 0.9526520000, 1.1936500000, 1.6297300000, 2.4195300000, 3.8507600000", \
            "0.7442850000, 0.7479000000, 0.7538210000, 0.7631550000, 0.7780390000, 0.8025010000, 0.8445250000, 0.9193150000, 1.0532400000, 1.2944100000, 1.7304800000, 2.5201000000, 3.9513400000", \
            "0.8505780000, 0.8542740000, 0.8602750000, 0.8695740000, 0.8844830000, 0.9090020000, 0.9509790000, 1.0257500000, 1.1597300000, 1.4009700000, 1.8368600000, 2.6267900000, 4.0579100000");
        }
        rise_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009060877, 0.0016419900, 0.0029755679, 0.0053922400, 0.0097716829, 0.0177080000, 0.0320899710, 0.0581526000, 0.1053827231, 0.1909720000, 0.3460741624, 0.6271460000");
          values ("0.0218555000, 0.0246526000, 0.0297081000, 0.0386190000, 0.0546561000, 0.0842463000, 0.1400270000, 0.2423930000, 0.4292040000, 0.7675120000, 1.3793100000, 2.4896800000, 4.5029500000", \
            "0.0218432000, 0.0245986000, 0.0297272000, 0.0385376000, 0.0545711000, 0.0842382000, 0.1400460000, 0.2426320000, 0.4292670000, 0.7675540000, 1.3793700000, 2.4896500000, 4.5029800000", \
            "0.0218604000, 0.0245993000, 0.0297266000, 0.0386122000, 0.0546816000, 0.0842456000, 0.1400520000, 0.2426300000, 0.4292590000, 0.7675380000, 1.3791400000, 2.4896500000, 4.5029900000", \
            "0.0218417000, 0.0246085000, 0.0297262000, 0.0385550000, 0.0545607000, 0.0842631000, 0.1400000000, 0.2426490000, 0.4292390000, 0.7670960000, 1.3793200000, 2.4896200000, 4.5029000000", \
            "0.0218010000, 0.0246324000, 0.0296555000, 0.0386375000, 0.0546878000, 0.0842474000, 0.1400460000, 0.2426340000, 0.4292510000, 0.7675500000, 1.3791700000, 2.4897800000, 4.5029800000", \
            "0.0218586000, 0.0246423000, 0.0296223000, 0.0385727000, 0.0545978000, 0.0843075000, 0.1400240000, 0.2426390000, 0.4292520000, 0.7674860000, 1.3791900000, 2.4896200000, 4.5029800000", \
            "0.0218781000, 0.0246104000, 0.0297469000, 0.0386469000, 0.0546913000, 0.0842520000, 0.1398390000, 0.2424440000, 0.4291220000, 0.7674720000, 1.3792200000, 2.4900900000, 4.5029600000", \
            "0.0218599000, 0.0246813000, 0.0296783000, 0.0386555000, 0.0546645000, 0.0843170000, 0.1400840000, 0.2426500000, 0.4292690000, 0.7669770000, 1.3797400000, 2.4898400000, 4.5029800000", \
            "0.0219731000, 0.0247064000, 0.0298337000, 0.0386411000, 0.0546391000, 0.0842713000, 0.1400420000, 0.2426250000, 0.4292700000, 0.7674860000, 1.3789600000, 2.4897100000, 4.5029800000", \
            "0.0221426000, 0.0249516000, 0.0300054000, 0.0389056000, 0.0548705000, 0.0843988000, 0.1400330000, 0.2426870000, 0.4292690000, 0.7669100000, 1.3797400000, 2.4899500000, 4.5029800000");
        }
        cell_fall ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009060877, 0.0016419900, 0.0029755679, 0.0053922400, 0.0097716829, 0.0177080000, 0.0320899710, 0.0581526000, 0.1053827231, 0.1909720000, 0.3460741624, 0.6271460000");
          values ("0.2841600000, 0.2875270000, 0.2927270000, 0.3005320000, 0.3119420000, 0.3285870000, 0.3536030000, 0.3930890000, 0.4592870000, 0.5754190000, 0.7847540000, 1.1633300000, 1.8490000000", \
            "0.2915490000, 0.2949110000, 0.3001630000, 0.3079490000, 0.3193330000, 0.3359910000, 0.3609970000, 0.4005210000, 0.4666910000, 0.5827970000, 0.7921550000, 1.1707200000, 1.8564100000", \
            "0.3130820000, 0.3164290000, 0.3216260000, 0.3294520000, 0.3408840000, 0.3575140000, 0.3824920000, 0.4220280000, 0.4881230000, 0.6043110000, 0.8135040000, 1.1920800000, 1.8780800000", \
            "0.3664590000, 0.3698190000, 0.3750130000, 0.3828400000, 0.3942660000, 0.4109080000, 0.4358560000, 0.4753760000, 0.5415440000, 0.6576740000, 0.8670620000, 1.2456400000, 1.9315500000", \
            "0.4073730000, 0.4107470000, 0.4159460000, 0.4237960000, 0.4351640000, 0.4518480000, 0.4768540000, 0.5163070000, 0.5825410000, 0.6986870000, 0.9079480000, 1.2865800000, 1.9725800000", \
            "0.4600740000, 0.4634470000, 0.4686430000, 0.4764910000, 0.4878950000, 0.5045300000, 0.5295640000, 0.5689510000, 0.6351390000, 0.7513380000, 0.9604980000, 1.3392400000, 2.0253500000", \
            "0.5259830000, 0.5293930000, 0.5345310000, 0.5423950000, 0.5537830000, 0.5703400000, 0.5954290000, 0.6349480000, 0.7011060000, 0.8172150000, 1.0264200000, 1.4052400000, 2.0913700000", \
            "0.6040060000, 0.6073410000, 0.6125550000, 0.6204120000, 0.6317930000, 0.6484680000, 0.6734640000, 0.7129880000, 0.7791820000, 0.8952200000, 1.1046300000, 1.4830500000, 2.1694000000", \
            "0.6880840000, 0.6914460000, 0.6966590000, 0.7044510000, 0.7159060000, 0.7325590000, 0.7575760000, 0.7970210000, 0.8632670000, 0.9793430000, 1.1887400000, 1.5673600000, 2.2534800000", \
            "0.7640860000, 0.7673980000, 0.7727020000, 0.7805600000, 0.7919530000, 0.8086160000, 0.8336270000, 0.8731060000, 0.9392590000, 1.0554100000, 1.2646300000, 1.6433600000, 2.3296000000");
        }
        fall_transition ("delay_CLK_Q_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009060877, 0.0016419900, 0.0029755679, 0.0053922400, 0.0097716829, 0.0177080000, 0.0320899710, 0.0581526000, 0.1053827231, 0.1909720000, 0.3460741624, 0.6271460000");
          values ("0.0202102000, 0.0221621000, 0.0253421000, 0.0304420000, 0.0387668000, 0.0527672000, 0.0771034000, 0.1210750000, 0.2019160000, 0.3525510000, 0.6299770000, 1.1349100000, 2.0503100000", \
            "0.0201700000, 0.0221759000, 0.0253406000, 0.0304063000, 0.0387264000, 0.0527510000, 0.0771445000, 0.1210310000, 0.2019020000, 0.3523950000, 0.6299920000, 1.1348100000, 2.0502700000", \
            "0.0201910000, 0.0222004000, 0.0253659000, 0.0304540000, 0.0387552000, 0.0527539000, 0.0771052000, 0.1210450000, 0.2019080000, 0.3525490000, 0.6298110000, 1.1346700000, 2.0505000000", \
            "0.0202249000, 0.0221749000, 0.0253916000, 0.0304469000, 0.0387246000, 0.0527726000, 0.0771030000, 0.1210730000, 0.2019140000, 0.3523410000, 0.6298590000, 1.1347800000, 2.0502400000", \
            "0.0202135000, 0.0221901000, 0.0253571000, 0.0304768000, 0.0387657000, 0.0527608000, 0.0771596000, 0.1210740000, 0.2018490000, 0.3525530000, 0.6296980000, 1.1347100000, 2.0503100000", \
            "0.0202302000, 0.0221639000, 0.0253631000, 0.0304787000, 0.0387625000, 0.0527868000, 0.0771467000, 0.1210570000, 0.2018730000, 0.3525520000, 0.6298550000, 1.1350900000, 2.0501700000", \
            "0.0201921000, 0.0221932000, 0.0253971000, 0.0304817000, 0.0387882000, 0.0527988000, 0.0771443000, 0.1210840000, 0.2019120000, 0.3523660000, 0.6296960000, 1.1351900000, 2.0506100000", \
            "0.0202195000, 0.0221877000, 0.0254218000, 0.0304950000, 0.0387521000, 0.0527728000, 0.0771543000, 0.1210560000, 0.2019180000, 0.3523690000, 0.6296820000, 1.1351400000, 2.0505400000", \
            "0.0202268000, 0.0222261000, 0.0254387000, 0.0304854000, 0.0387748000, 0.0528163000, 0.0771701000, 0.1210770000, 0.2018800000, 0.3523680000, 0.6298250000, 1.1346800000, 2.0497100000", \
            "0.0202372000, 0.0222729000, 0.0254301000, 0.0305162000, 0.0388138000, 0.0527799000, 0.0771485000, 0.1210870000, 0.2018640000, 0.3525370000, 0.6297940000, 1.1350800000, 2.0505100000");
        }
      }
    }
    pin ("Q_N") {
      direction : "output";
      function : "IQ_N";
      max_capacitance : 0.2075290834;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_CLK_Q_N_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009118525, 0.0016629500, 0.0030327233, 0.0055307800, 0.0100865054, 0.0183948000, 0.0335466438, 0.0611791000, 0.1115724759, 0.2034750000, 0.3710782412, 0.6767370000");
          values ("0.3875070000, 0.3910810000, 0.3968960000, 0.4061870000, 0.4211390000, 0.4461490000, 0.4897950000, 0.5680680000, 0.7095260000, 0.9668970000, 1.4347800000, 2.2880500000, 3.8443100000", \
            "0.3948810000, 0.3985060000, 0.4043160000, 0.4135860000, 0.4285540000, 0.4535500000, 0.4972390000, 0.5754630000, 0.7170390000, 0.9743720000, 1.4422200000, 2.2955600000, 3.8516900000", \
            "0.4164200000, 0.4200090000, 0.4258050000, 0.4350590000, 0.4500890000, 0.4750620000, 0.5187170000, 0.5968220000, 0.7385310000, 0.9956650000, 1.4637700000, 2.3169500000, 3.8732800000", \
            "0.4698020000, 0.4734170000, 0.4791950000, 0.4885260000, 0.5034500000, 0.5284480000, 0.5720990000, 0.6503320000, 0.7919630000, 1.0492500000, 1.5171100000, 2.3704100000, 3.9265700000", \
            "0.5107000000, 0.5143080000, 0.5201550000, 0.5294380000, 0.5443690000, 0.5693970000, 0.6130680000, 0.6912880000, 0.8328710000, 1.0899300000, 1.5580400000, 2.4112100000, 3.9674800000", \
            "0.5634410000, 0.5668790000, 0.5726710000, 0.5820550000, 0.5971330000, 0.6221550000, 0.6657680000, 0.7438890000, 0.8854880000, 1.1425300000, 1.6106300000, 2.4640400000, 4.0202000000", \
            "0.6292580000, 0.6329960000, 0.6387450000, 0.6480520000, 0.6629070000, 0.6880010000, 0.7316660000, 0.8097400000, 0.9513440000, 1.2087800000, 1.6763500000, 2.5298200000, 4.0860500000", \
            "0.7073990000, 0.7109850000, 0.7168010000, 0.7260740000, 0.7410100000, 0.7660020000, 0.8096420000, 0.8879370000, 1.0294900000, 1.2867800000, 1.7544600000, 2.6078700000, 4.1642000000", \
            "0.7914650000, 0.7951030000, 0.8008900000, 0.8101290000, 0.8251550000, 0.8501500000, 0.8938030000, 0.9719100000, 1.1136600000, 1.3709200000, 1.8385300000, 2.6920300000, 4.2482500000", \
            "0.8675070000, 0.8711060000, 0.8769540000, 0.8862320000, 0.9011860000, 0.9261430000, 0.9698090000, 1.0480000000, 1.1896700000, 1.4469700000, 1.9147500000, 2.7680900000, 4.3242800000");
        }
        rise_transition ("delay_CLK_Q_N_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009118525, 0.0016629500, 0.0030327233, 0.0055307800, 0.0100865054, 0.0183948000, 0.0335466438, 0.0611791000, 0.1115724759, 0.2034750000, 0.3710782412, 0.6767370000");
          values ("0.0214372000, 0.0243194000, 0.0294050000, 0.0384642000, 0.0551914000, 0.0862088000, 0.1447800000, 0.2526790000, 0.4513760000, 0.8123840000, 1.4709900000, 2.6701300000, 4.8595000000", \
            "0.0215161000, 0.0243113000, 0.0294021000, 0.0385177000, 0.0551875000, 0.0862195000, 0.1447950000, 0.2527220000, 0.4511060000, 0.8115580000, 1.4709800000, 2.6707200000, 4.8594200000", \
            "0.0214713000, 0.0243250000, 0.0294037000, 0.0385256000, 0.0551587000, 0.0863016000, 0.1447050000, 0.2530200000, 0.4512530000, 0.8130170000, 1.4705700000, 2.6703500000, 4.8595600000", \
            "0.0214754000, 0.0243136000, 0.0294050000, 0.0385239000, 0.0552048000, 0.0861938000, 0.1447930000, 0.2529750000, 0.4509850000, 0.8127600000, 1.4708600000, 2.6705100000, 4.8593100000", \
            "0.0214705000, 0.0243228000, 0.0294066000, 0.0385150000, 0.0552045000, 0.0863337000, 0.1447970000, 0.2526390000, 0.4507460000, 0.8130980000, 1.4705400000, 2.6700800000, 4.8593900000", \
            "0.0214112000, 0.0243234000, 0.0293082000, 0.0384393000, 0.0551547000, 0.0863419000, 0.1448250000, 0.2530250000, 0.4513810000, 0.8130570000, 1.4700600000, 2.6707300000, 4.8594000000", \
            "0.0214573000, 0.0243188000, 0.0294021000, 0.0385186000, 0.0552017000, 0.0863225000, 0.1446240000, 0.2527880000, 0.4505890000, 0.8126980000, 1.4705200000, 2.6703800000, 4.8593500000", \
            "0.0214817000, 0.0243145000, 0.0294027000, 0.0384395000, 0.0551698000, 0.0862150000, 0.1447840000, 0.2526290000, 0.4512130000, 0.8127980000, 1.4707900000, 2.6705600000, 4.8595500000", \
            "0.0214841000, 0.0243198000, 0.0294042000, 0.0384862000, 0.0551669000, 0.0863329000, 0.1446960000, 0.2530390000, 0.4508270000, 0.8128170000, 1.4703100000, 2.6703200000, 4.8593600000", \
            "0.0214702000, 0.0243209000, 0.0294070000, 0.0384994000, 0.0552039000, 0.0862003000, 0.1447770000, 0.2530640000, 0.4506740000, 0.8126330000, 1.4709700000, 2.6703200000, 4.8594800000");
        }
        cell_fall ("delay_CLK_Q_N_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009118525, 0.0016629500, 0.0030327233, 0.0055307800, 0.0100865054, 0.0183948000, 0.0335466438, 0.0611791000, 0.1115724759, 0.2034750000, 0.3710782412, 0.6767370000");
          values ("0.4164300000, 0.4197130000, 0.4248400000, 0.4326120000, 0.4440250000, 0.4608280000, 0.4862390000, 0.5268890000, 0.5960660000, 0.7197430000, 0.9444690000, 1.3535100000, 2.0997100000", \
            "0.4239250000, 0.4272150000, 0.4323320000, 0.4401050000, 0.4515000000, 0.4683280000, 0.4937410000, 0.5343660000, 0.6036000000, 0.7272230000, 0.9519050000, 1.3610100000, 2.1071800000", \
            "0.4451830000, 0.4484820000, 0.4536630000, 0.4613960000, 0.4727580000, 0.4895640000, 0.5150560000, 0.5556380000, 0.6248550000, 0.7484820000, 0.9732710000, 1.3822900000, 2.1284400000", \
            "0.4992690000, 0.5026090000, 0.5077570000, 0.5154980000, 0.5269070000, 0.5437110000, 0.5691320000, 0.6097940000, 0.6789910000, 0.8026450000, 1.0274500000, 1.4364000000, 2.1825900000", \
            "0.5420490000, 0.5452790000, 0.5504660000, 0.5581620000, 0.5696060000, 0.5864610000, 0.6118280000, 0.6524880000, 0.7216900000, 0.8452920000, 1.0700800000, 1.4791700000, 2.2254100000", \
            "0.5970500000, 0.6003600000, 0.6054230000, 0.6131960000, 0.6245940000, 0.6414450000, 0.6669260000, 0.7075210000, 0.7766840000, 0.9003320000, 1.1249600000, 1.5342200000, 2.2805100000", \
            "0.6671200000, 0.6703310000, 0.6755100000, 0.6833580000, 0.6948020000, 0.7115800000, 0.7369380000, 0.7776480000, 0.8468660000, 0.9705100000, 1.1953000000, 1.6045600000, 2.3506100000", \
            "0.7533430000, 0.7565770000, 0.7617440000, 0.7695410000, 0.7809400000, 0.7977020000, 0.8231980000, 0.8638430000, 0.9330460000, 1.0565900000, 1.2813000000, 1.6906900000, 2.4368500000", \
            "0.8539590000, 0.8572220000, 0.8623540000, 0.8701310000, 0.8814980000, 0.8983160000, 0.9237590000, 0.9644150000, 1.0335700000, 1.1573800000, 1.3821200000, 1.7913100000, 2.5374400000", \
            "0.9604160000, 0.9637160000, 0.9689020000, 0.9766530000, 0.9880120000, 1.0048300000, 1.0302700000, 1.0709900000, 1.1401600000, 1.2637900000, 1.4883400000, 1.8977200000, 2.6441500000");
        }
        fall_transition ("delay_CLK_Q_N_rising_edge") {
          index_1 ("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.3753181175, 0.6299610000, 1.0573721596, 1.7747700000, 2.9789008040, 5.0000000000");
          index_2 ("0.0005000000, 0.0009118525, 0.0016629500, 0.0030327233, 0.0055307800, 0.0100865054, 0.0183948000, 0.0335466438, 0.0611791000, 0.1115724759, 0.2034750000, 0.3710782412, 0.6767370000");
          values ("0.0218220000, 0.0236290000, 0.0267285000, 0.0318107000, 0.0401821000, 0.0544382000, 0.0795554000, 0.1255340000, 0.2120240000, 0.3740290000, 0.6728980000, 1.2188500000, 2.2140100000", \
            "0.0218243000, 0.0236561000, 0.0267579000, 0.0318120000, 0.0401761000, 0.0544714000, 0.0795512000, 0.1254980000, 0.2119000000, 0.3740300000, 0.6728950000, 1.2188800000, 2.2138300000", \
            "0.0217832000, 0.0236498000, 0.0267580000, 0.0318067000, 0.0401770000, 0.0544489000, 0.0795809000, 0.1254980000, 0.2119180000, 0.3740280000, 0.6725700000, 1.2188000000, 2.2142100000", \
            "0.0217554000, 0.0236105000, 0.0267573000, 0.0318146000, 0.0401995000, 0.0544655000, 0.0795575000, 0.1255580000, 0.2118930000, 0.3740290000, 0.6727260000, 1.2187900000, 2.2140500000", \
            "0.0217649000, 0.0236379000, 0.0267475000, 0.0317973000, 0.0401942000, 0.0544670000, 0.0795549000, 0.1254980000, 0.2119940000, 0.3739990000, 0.6728960000, 1.2187900000, 2.2141200000", \
            "0.0217572000, 0.0236796000, 0.0267931000, 0.0318348000, 0.0402019000, 0.0544479000, 0.0795736000, 0.1254990000, 0.2119440000, 0.3740290000, 0.6727640000, 1.2187100000, 2.2142500000", \
            "0.0217665000, 0.0236578000, 0.0267821000, 0.0318140000, 0.0401688000, 0.0544518000, 0.0795708000, 0.1255510000, 0.2119590000, 0.3738550000, 0.6725390000, 1.2189300000, 2.2135300000", \
            "0.0217850000, 0.0236311000, 0.0267766000, 0.0318018000, 0.0401738000, 0.0544700000, 0.0795762000, 0.1255030000, 0.2119380000, 0.3739950000, 0.6726350000, 1.2189600000, 2.2134600000", \
            "0.0218255000, 0.0236547000, 0.0267620000, 0.0317766000, 0.0402019000, 0.0544595000, 0.0795679000, 0.1255710000, 0.2119900000, 0.3740190000, 0.6728990000, 1.2188800000, 2.2134300000", \
            "0.0218301000, 0.0236578000, 0.0267836000, 0.0318307000, 0.0401861000, 0.0544769000, 0.0795856000, 0.1255030000, 0.2120020000, 0.3739820000, 0.6728380000, 1.2184700000, 2.2142500000");
        }
      }
    }
  }
}
