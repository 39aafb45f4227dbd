library (related_output) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 100");
    index_2 ("1, 20");
  }
  lu_table_template (delay_2x2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("5, 100");
    index_2 ("1, 20");
    index_3 ("1, 40");
  }
  cell (SUM) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (CON) {
      direction : output;
      function : "!A";
      max_capacitance : 40;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("10, 30", "20, 45");
        }
        rise_transition (delay_2x2) {
          values ("10, 30", "20, 45");
        }
        cell_fall (delay_2x2) {
          values ("10, 30", "20, 45");
        }
        fall_transition (delay_2x2) {
          values ("10, 30", "20, 45");
        }
      }
    }
    pin (SN) {
      direction : output;
      function : "A";
      max_capacitance : 40;
      timing () {
        related_pin : "A";
        related_output_pin : "CON";
        timing_sense : positive_unate;
        cell_rise (delay_2x2x2) {
          values ("10, 110", "30, 150", "20, 125", "45, 190");
        }
        rise_transition (delay_2x2x2) {
          values ("10, 110", "30, 150", "20, 125", "45, 190");
        }
        cell_fall (delay_2x2x2) {
          values ("10, 110", "30, 150", "20, 125", "45, 190");
        }
        fall_transition (delay_2x2x2) {
          values ("10, 110", "30, 150", "20, 125", "45, 190");
        }
      }
    }
  }
}
