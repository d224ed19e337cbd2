/* Hand-written test case for the flip-flop reader, not characterised data. */
library (sequential_dff) {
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
  lu_table_template (delay_template_7x7) {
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
  cell (CASEDFF_ASAP7_75t_R) {
    area : 0.3;
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("10, 100");
          values ( \
            "11, 42", \
            "55, 90" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("10, 100");
          values ( \
            "11, 42", \
            "55, 90" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("10, 100");
          values ( \
            "11, 42", \
            "55, 90" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("10, 100");
          values ( \
            "11, 42", \
            "55, 90" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.5;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      capacitance : 0.6;
      max_transition : 320;
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
  /* a cell after it with a backslash line break in a string, as the shipped ICG cells have */
  cell (CASEICG_ASAP7_75t_R) {
    statetable ("CLK ENA", "IQ") { \
       table : "L L : - : L , \
                H - : - : N "; }
    pin (CLK) {
      direction : input;
    }
  }
}
