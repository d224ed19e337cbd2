/* Hand-written test input for tests/test_paths.py: made-up tables, not characterised data. */
library (paths_XOR2xp5_ASAP7_75t_R) {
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
  cell (XOR2xp5_ASAP7_75t_R) {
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
      capacitance : 1.1;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.05;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "(A * !B) + (!A * B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "21, 30, 55", \
            "29, 38, 64", \
            "57, 67, 95" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "16, 28, 66", \
            "22, 33, 70", \
            "45, 55, 90" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "19, 27, 50", \
            "27, 35, 59", \
            "54, 63, 88" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "14, 24, 58", \
            "20, 29, 62", \
            "41, 50, 82" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "26, 35, 61", \
            "34, 44, 70", \
            "63, 73, 101" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "17, 29, 68", \
            "23, 34, 72", \
            "47, 57, 93" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "23, 31, 56", \
            "31, 40, 65", \
            "59, 68, 94" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "15, 26, 61", \
            "21, 31, 65", \
            "43, 52, 85" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "31, 40, 66", \
            "39, 49, 75", \
            "68, 78, 106" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "17, 29, 68", \
            "23, 34, 72", \
            "47, 57, 93" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "28, 36, 61", \
            "36, 45, 70", \
            "64, 73, 99" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "15, 26, 61", \
            "21, 31, 65", \
            "43, 52, 85" \
          );
        }
      }
    }
  }
}
