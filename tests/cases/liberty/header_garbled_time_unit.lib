library ("gipicap_header_bad_time_unit") {
  delay_model : "table_lookup";
  time_unit : "1.0.0ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit(1, "pf");
  default_max_transition : 1.2;
  default_operating_conditions : "typical";
  operating_conditions ("typical") {
    voltage : 1.8;
    process : 1.0;
    temperature : 25.0;
    tree_type : "balanced_tree";
  }
  lu_table_template ("waveform_2_3") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1("1, 2");
    index_2("1, 2, 3");
  }
  normalized_driver_waveform ("waveform_2_3") {
    index_1("0.02, 0.4");
    index_2("0, 0.5, 1");
    driver_waveform_name : "ramp";
    values("0, 0.0125, 0.025", \
           "0, 0.25, 0.5");
  }
  voltage_map("VPWR", 1.8);
  voltage_map("VGND", 0.0);
  voltage_map("VPB", 1.8);
  voltage_map("VNB", 0.0);
  input_threshold_pct_rise : 48.0;
  input_threshold_pct_fall : 52.0;
  output_threshold_pct_rise : 47.0;
  output_threshold_pct_fall : 53.0;
  slew_lower_threshold_pct_rise : 10.0;
  slew_upper_threshold_pct_rise : 90.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
}
