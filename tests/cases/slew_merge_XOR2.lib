/* Hand-written test input for tests/test_slew_merge.py: made-up tables, not characterised data. */
library (slew_merge_XOR2) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  default_max_transition : 320;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("2, 8");
  }
  cell (XOR2) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (B) {
      direction : input;
      capacitance : 1.2;
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";

      /* A TO Y */
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_template_2x2) { values ("9, 22", "13, 26"); }
        rise_transition (delay_template_2x2) { values ("4, 45", "6, 51"); }
        cell_fall (delay_template_2x2) { values ("8, 19", "12, 24"); }
        fall_transition (delay_template_2x2) { values ("3, 39", "5, 43"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_template_2x2) { values ("10, 23", "14, 27"); }
        rise_transition (delay_template_2x2) { values ("14, 16", "18, 20"); }
        cell_fall (delay_template_2x2) { values ("11, 21", "15, 28"); }
        fall_transition (delay_template_2x2) { values ("12, 13", "17, 21"); }
      }

      /* B TO Y */
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (delay_template_2x2) { values ("7, 18", "11, 25"); }
        rise_transition (delay_template_2x2) { values ("8, 30", "10, 34"); }
        cell_fall (delay_template_2x2) { values ("6, 17", "10, 20"); }
        fall_transition (delay_template_2x2) { values ("7, 27", "9, 31"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_template_2x2) { values ("8, 20", "12, 29"); }
        rise_transition (delay_template_2x2) { values ("11, 33", "15, 37"); }
        cell_fall (delay_template_2x2) { values ("5, 16", "9, 18"); }
        fall_transition (delay_template_2x2) { values ("2, 25", "4, 28"); }
      }
    }
  }
}
