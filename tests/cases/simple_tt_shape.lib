/* Hand-written test case for the shipped-Liberty reader and the limits tests, not characterised data. */
library (simple_tt_shape) {
  /* a stray { inside a comment must not count */
  comment : "made-up numbers {not from any simulation}";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  default_max_transition : 4000;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 8");
  }
  lu_table_template (waveform_template_name) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0, 1000");
    index_2 ("0, 1, 2, 3, 4");
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "CaseDriver:rise";
    index_1 ("10, 100");
    index_2 ("0, 0.1, 0.5, 0.9, 1");
    values ( \
      "0, 2, 6, 11, 14", \
      "0, 20, 60, 110, 140" \
    );
  }
  cell (CASEXOR2_ASAP7_75t_R) {
    area : 0.1;
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      max_capacitance : 8;
      timing () {
        related_pin : "A";
        sdf_cond : "~B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_2x2) {
          values ( \
            "11, 42", \
            "55, 90" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
            "9, 47", \
            "60, 95" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_fall (delay_template_2x2) {
          index_1 ("20, 200");
          index_2 ("2, 16");
          values ( \
            "14, 50", \
            "71, 120" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("20, 200");
          index_2 ("2, 16");
          values ( \
            "12, 66", \
            "80, 130" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 320;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      max_transition : 320;
      capacitance : 0.7;
    }
  }
}
