/* Written by jamlimit 0.1.0 (jamlimit run --set sample) from its own ngspice runs. Units, thresholds,
   conditions and the driver waveform are taken from asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib. */
library (jamlimit_DFFHQNx1_ASAP7_75t_R_tt) {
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
  lu_table_template (delay_template_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
  }
  normalized_driver_waveform (driver_waveform_template) {
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
    values ( \
      "0, 0.375, 0.625, 0.84375, 1.09375, 1.34375, 1.59375, 1.84375, 2.125, 2.6875, 3, 3.3125, 4, 4.75, 5.625, 6.21875, 6.65625", \
      "0, 0.75, 1.25, 1.6875, 2.1875, 2.6875, 3.1875, 3.6875, 4.25, 5.375, 6, 6.625, 8, 9.5, 11.25, 12.4375, 13.3125", \
      "0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5, 24.875, 26.625", \
      "0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25", \
      "0, 6, 10, 13.5, 17.5, 21.5, 25.5, 29.5, 34, 43, 48, 53, 64, 76, 90, 99.5, 106.5", \
      "0, 12, 20, 27, 35, 43, 51, 59, 68, 86, 96, 106, 128, 152, 180, 199, 213", \
      "0, 24, 40, 54, 70, 86, 102, 118, 136, 172, 192, 212, 256, 304, 360, 398, 426" \
    );
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.404546;
      rise_capacitance : 0.403907;
      fall_capacitance : 0.405185;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.498341;
      rise_capacitance : 0.501555;
      fall_capacitance : 0.495128;
      max_transition : 320;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 35.4982;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "46.17, 49.2306, 54.2965, 62.4911, 76.1883, 100.557, 147.47, 240.816", \
            "47.971, 51.0306, 56.0957, 64.2924, 77.9979, 102.402, 149.324, 242.668", \
            "51.5317, 54.5916, 59.658, 67.8545, 81.5455, 105.881, 152.806, 246.146", \
            "57.5209, 60.5825, 65.6517, 73.8486, 87.5491, 111.848, 158.761, 252.104", \
            "66.1293, 69.1928, 74.2624, 82.4641, 96.1756, 120.545, 167.468, 260.803", \
            "78.1941, 81.263, 86.339, 94.5419, 108.236, 132.567, 179.5, 272.836", \
            "94.7286, 97.798, 102.88, 111.085, 124.795, 149.157, 196.087, 289.427" \
          );
        }
        rise_transition (delay_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.5027, 18.4416, 25.4937, 38.0836, 62.2176, 111.045, 210.639, 413.005", \
            "14.4996, 18.4483, 25.4953, 38.1063, 62.2005, 111.055, 210.653, 412.998", \
            "14.4924, 18.4444, 25.5017, 38.1124, 62.2171, 111.036, 210.663, 413.005", \
            "14.4941, 18.4445, 25.5027, 38.1201, 62.2339, 111.04, 210.653, 413.017", \
            "14.4985, 18.4293, 25.5161, 38.1276, 62.1986, 111.059, 210.651, 413.023", \
            "14.5091, 18.4599, 25.5257, 38.1329, 62.2474, 111.072, 210.636, 413.02", \
            "14.534, 18.4826, 25.5562, 38.1523, 62.2659, 111.063, 210.651, 413.021" \
          );
        }
        cell_fall (delay_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "45.1264, 48.5121, 54.0518, 62.7875, 75.7865, 97.5328, 137.583, 216.366", \
            "46.9591, 50.3422, 55.8769, 64.6149, 77.6219, 99.3392, 139.379, 218.165", \
            "50.5916, 53.9715, 59.5029, 68.2256, 81.2094, 102.831, 142.871, 221.656", \
            "56.7283, 60.1067, 65.6367, 74.3661, 87.3709, 108.975, 149.022, 227.815", \
            "65.607, 68.9859, 74.5156, 83.2438, 96.2476, 117.908, 157.959, 236.757", \
            "78.0595, 81.4268, 86.9379, 95.6562, 108.657, 130.289, 170.366, 249.165", \
            "95.3729, 98.7265, 104.219, 112.924, 125.93, 147.581, 187.656, 266.465" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.9816, 19.6694, 26.114, 36.4712, 55.2403, 92.5025, 168.88, 326.291", \
            "15.9798, 19.6801, 26.1055, 36.4297, 55.2736, 92.4628, 168.918, 326.326", \
            "15.9873, 19.6917, 26.1296, 36.4779, 55.3103, 92.4305, 168.925, 326.326", \
            "16.0072, 19.6932, 26.1412, 36.4612, 55.2748, 92.4864, 168.902, 326.308", \
            "16.0625, 19.7524, 26.1679, 36.5045, 55.3371, 92.5042, 168.903, 326.33", \
            "16.0613, 19.7621, 26.2096, 36.5211, 55.3033, 92.5565, 168.876, 326.322", \
            "16.1644, 19.8485, 26.2507, 36.5744, 55.3735, 92.5197, 168.919, 326.338" \
          );
        }
      }
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
}
