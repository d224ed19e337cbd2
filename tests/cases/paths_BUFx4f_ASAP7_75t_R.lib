/* Hand-written test input for tests/test_paths.py: made-up tables, not characterised data. */
library (paths_BUFx4f_ASAP7_75t_R) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  default_max_transition : 320;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("10, 40, 160");
    index_2 ("0, 0.1, 0.9, 1");
  }
  normalized_driver_waveform (driver_waveform_template) {
    index_1 ("10, 40, 160");
    index_2 ("0, 0.1, 0.9, 1");
    values ( \
      "0, 1.25, 11.25, 12.5", \
      "0, 5, 45, 50", \
      "0, 20, 180, 200" \
    );
  }
  cell (BUFx4f_ASAP7_75t_R) {
    area : 0.1;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.0;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "30, 37, 58", \
            "38, 45, 67", \
            "66, 74, 98" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "14, 24, 58", \
            "16, 26, 60", \
            "22, 31, 66" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "32, 38, 56", \
            "41, 47, 66", \
            "70, 77, 97" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "12, 21, 50", \
            "14, 23, 52", \
            "20, 29, 58" \
          );
        }
      }
    }
  }
}
