/* Written by jamlimit 0.1.0 (jamlimit run --set library) from its own ngspice runs. Units, thresholds,
   conditions and the driver waveform are taken from asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib. */
library (jamlimit_DFFLQNx1_ASAP7_75t_R_tt) {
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
  cell (DFFLQNx1_ASAP7_75t_R) {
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
      capacitance : 0.437065;
      rise_capacitance : 0.472504;
      fall_capacitance : 0.401625;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.509158;
      rise_capacitance : 0.558123;
      fall_capacitance : 0.460194;
      max_transition : 320;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 35.4908;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "45.9064, 49.0455, 54.222, 62.5279, 76.2771, 100.61, 147.52, 240.844", \
            "47.7727, 50.9118, 56.087, 64.391, 78.141, 102.487, 149.392, 242.718", \
            "51.5477, 54.6896, 59.8652, 68.175, 81.9298, 106.314, 153.22, 246.544", \
            "58.7455, 61.8865, 67.0625, 75.3673, 89.1127, 113.457, 160.37, 253.695", \
            "70.2052, 73.346, 78.5217, 86.819, 100.566, 124.883, 171.779, 265.11", \
            "86.3042, 89.4517, 94.6247, 102.925, 116.686, 141.047, 187.987, 281.311", \
            "108.343, 111.515, 116.708, 125.018, 138.794, 163.162, 210.108, 303.447" \
          );
        }
        rise_transition (delay_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.9447, 18.8717, 25.8745, 38.3833, 62.3888, 111.15, 210.673, 413.021", \
            "14.9378, 18.8614, 25.863, 38.3646, 62.407, 111.171, 210.72, 413.033", \
            "14.9498, 18.8713, 25.8774, 38.4045, 62.41, 111.173, 210.722, 413.036", \
            "14.9676, 18.8921, 25.8907, 38.4192, 62.4284, 111.148, 210.719, 413.031", \
            "15.0806, 18.9933, 25.9607, 38.442, 62.4562, 111.186, 210.708, 413.019", \
            "15.2937, 19.1992, 26.1334, 38.5763, 62.5373, 111.198, 210.716, 413.046", \
            "15.8091, 19.6473, 26.5101, 38.8784, 62.7162, 111.327, 210.777, 413.046" \
          );
        }
        cell_fall (delay_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "51.5947, 54.9205, 60.356, 68.9794, 81.9176, 103.588, 143.634, 222.428", \
            "53.472, 56.785, 62.2123, 70.8292, 83.7765, 105.409, 145.471, 224.279", \
            "57.2432, 60.5535, 65.9837, 74.6077, 87.5622, 109.22, 149.274, 228.081", \
            "64.3549, 67.668, 73.0976, 81.7192, 94.6564, 116.267, 156.305, 235.112", \
            "75.2915, 78.5971, 84.0231, 92.6392, 105.586, 127.203, 167.262, 246.065", \
            "90.3618, 93.6607, 99.0809, 107.698, 120.651, 142.323, 182.366, 261.168", \
            "110.471, 113.748, 119.145, 127.743, 140.694, 162.378, 202.427, 281.226" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.6632, 19.377, 25.8311, 36.214, 55.14, 92.3177, 168.872, 326.289", \
            "15.6722, 19.3549, 25.8117, 36.2263, 55.1365, 92.4133, 168.863, 326.285", \
            "15.6577, 19.381, 25.826, 36.2505, 55.094, 92.4136, 168.857, 326.288", \
            "15.6531, 19.3552, 25.8259, 36.2513, 55.1183, 92.4163, 168.872, 326.299", \
            "15.6252, 19.349, 25.8044, 36.2352, 55.0872, 92.3408, 168.814, 326.293", \
            "15.5855, 19.2956, 25.7729, 36.1703, 55.1185, 92.3038, 168.83, 326.287", \
            "15.4757, 19.1851, 25.6518, 36.103, 55.0478, 92.3821, 168.881, 326.312" \
          );
        }
      }
    }
    ff (IQN, IQNN) {
      clocked_on : "!CLK";
      next_state : "!D";
    }
  }
}
