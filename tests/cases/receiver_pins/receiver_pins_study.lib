library (receiver_pins_study) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;

  lu_table_template (grid_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }

  cell (rps_buf) {
    area : 4.0;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid_2x2) {
          values ("0.020, 0.220", \
                  "0.060, 0.260");
        }
        rise_transition (grid_2x2) {
          values ("0.010, 0.300", \
                  "0.040, 0.330");
        }
        cell_fall (grid_2x2) {
          values ("0.018, 0.200", \
                  "0.055, 0.240");
        }
        fall_transition (grid_2x2) {
          values ("0.009, 0.260", \
                  "0.036, 0.290");
        }
      }
    }
  }
}
