/* Written by jamlimit 0.1.0 (jamlimit run --set sample) from its own ngspice runs. Units, thresholds,
   conditions and the driver waveform are taken from asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz. */
library (jamlimit_BUFx4f_ASAP7_75t_R_tt) {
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
  lu_table_template (delay_template_7x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
  cell (BUFx4f_ASAP7_75t_R) {
    area : 0.11664;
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
      capacitance : 0.916916;
      rise_capacitance : 0.991293;
      fall_capacitance : 0.842539;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 139.326;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "13.3743, 14.0668, 15.2501, 17.2425, 20.6638, 26.8743, 38.8166, 62.5151, 109.763, 204.013", \
            "15.2049, 15.8949, 17.0718, 19.0535, 22.4706, 28.6858, 40.6446, 64.3707, 111.56, 205.788", \
            "18.8134, 19.4966, 20.6626, 22.6299, 26.0386, 32.2592, 44.2309, 67.8955, 115.03, 209.23", \
            "24.365, 25.1092, 26.3495, 28.3949, 31.8675, 38.1346, 50.1084, 73.7605, 120.942, 215.167", \
            "32.0867, 32.9246, 34.3025, 36.5001, 40.0806, 46.3969, 58.4304, 82.1648, 129.449, 223.54", \
            "42.5623, 43.5392, 45.1529, 47.6505, 51.4972, 57.9267, 69.9098, 93.5753, 140.747, 235.065", \
            "56.3919, 57.519, 59.4366, 62.4221, 66.847, 73.6661, 85.6752, 109.24, 156.337, 250.511" \
          );
        }
        rise_transition (delay_template_7x10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "5.35519, 6.15957, 7.72553, 10.8203, 17.0521, 29.7757, 55.5844, 107.673, 212.243, 421.472", \
            "5.35357, 6.16249, 7.73182, 10.8326, 17.0611, 29.7767, 55.5774, 107.628, 212.253, 421.47", \
            "5.53102, 6.31691, 7.86393, 10.9287, 17.127, 29.8056, 55.5654, 107.646, 212.208, 421.44", \
            "6.55976, 7.32546, 8.81061, 11.7466, 17.7359, 30.1902, 55.7925, 107.745, 212.248, 421.319", \
            "8.23936, 9.02062, 10.4532, 13.2238, 18.9243, 31.042, 56.3212, 108.042, 212.4, 421.506", \
            "10.9188, 11.7345, 13.21, 15.8642, 21.1392, 32.6058, 57.288, 108.581, 212.574, 421.555", \
            "14.7592, 15.7125, 17.3524, 20.1849, 25.1625, 35.6853, 59.2594, 109.563, 213.226, 421.894" \
          );
        }
        cell_fall (delay_template_7x10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "14.709, 15.4029, 16.578, 18.5026, 21.662, 27.1335, 37.2986, 57.1674, 96.9386, 176.069", \
            "16.5734, 17.2628, 18.4304, 20.3457, 23.507, 28.9804, 39.1543, 59.0992, 98.7662, 177.863", \
            "20.3332, 21.0143, 22.171, 24.0763, 27.2352, 32.7264, 42.9268, 62.8542, 102.453, 181.497", \
            "26.6066, 27.338, 28.57, 30.5701, 33.8274, 39.3702, 49.5666, 69.477, 109.064, 188.139", \
            "35.343, 36.1599, 37.5299, 39.7228, 43.1989, 48.9546, 59.3061, 79.2708, 118.893, 197.882", \
            "47.2072, 48.1295, 49.6919, 52.1821, 56.0237, 62.1066, 72.6161, 92.5923, 132.142, 211.104", \
            "62.9383, 63.9714, 65.7697, 68.6734, 73.0909, 79.7796, 90.6774, 110.694, 150.277, 229.576" \
          );
        }
        fall_transition (delay_template_7x10) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
          values ( \
            "5.3588, 6.04087, 7.33819, 9.85785, 14.802, 24.7085, 44.761, 85.5043, 167.473, 332.166", \
            "5.35864, 6.0431, 7.35192, 9.86922, 14.8128, 24.7095, 44.7689, 85.4364, 167.531, 332.078", \
            "5.42343, 6.10279, 7.41957, 9.9372, 14.8543, 24.7336, 44.7837, 85.4596, 167.53, 332.041", \
            "6.56496, 7.21824, 8.46811, 10.8638, 15.5847, 25.2132, 45.0392, 85.6023, 167.488, 332.141", \
            "8.48278, 9.12404, 10.3538, 12.6816, 17.2531, 26.5817, 46.0301, 86.1289, 167.802, 332.134", \
            "11.5177, 12.1369, 13.3499, 15.6491, 20.0299, 28.8628, 47.6827, 87.2665, 168.327, 332.576", \
            "16.0202, 16.6538, 17.8283, 20.1937, 24.479, 32.8329, 50.6713, 89.129, 169.482, 332.913" \
          );
        }
      }
    }
  }
}
