/* Hand-written test input for tests/test_paths.py: made-up tables, not characterised data. */
library (paths_FAx1_ASAP7_75t_R) {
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
  cell (FAx1_ASAP7_75t_R) {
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
      capacitance : 1.8;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.0;
      max_transition : 320;
    }
    pin (CI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.5;
      max_transition : 320;
    }
    pin (CON) {
      direction : output;
      function : "(!A * !B) + (!A * !CI) + (!B * !CI)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 32;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "27, 35, 58", \
            "36, 44, 68", \
            "66, 75, 101" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "19, 31, 73", \
            "27, 38, 79", \
            "60, 69, 104" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "22, 29, 49", \
            "31, 38, 59", \
            "59, 67, 90" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "16, 26, 63", \
            "25, 34, 70", \
            "57, 64, 97" \
          );
        }
      }
    }
    pin (SN) {
      direction : output;
      function : "(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 32;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!B * !CI)";
        sdf_cond : "B == 1'b0 && CI == 1'b0";
        cell_rise (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "41, 49, 72", \
            "50, 58, 82", \
            "80, 89, 115" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "20, 32, 75", \
            "28, 39, 81", \
            "61, 70, 106" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "37, 44, 64", \
            "46, 53, 74", \
            "74, 82, 105" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "17, 27, 65", \
            "26, 35, 72", \
            "58, 65, 99" \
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
            "46, 54, 77", \
            "55, 63, 87", \
            "85, 94, 120" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "20, 32, 75", \
            "28, 39, 81", \
            "61, 70, 106" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "42, 49, 69", \
            "51, 58, 79", \
            "79, 87, 110" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 8, 32");
          values ( \
            "17, 27, 65", \
            "26, 35, 72", \
            "58, 65, 99" \
          );
        }
      }
    }
  }
}
