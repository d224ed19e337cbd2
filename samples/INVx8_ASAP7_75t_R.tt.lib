/* Written by jamlimit 0.1.0 (jamlimit run --set sample) from its own ngspice runs. Units, thresholds,
   conditions and the driver waveform are taken from asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz. */
library (jamlimit_INVx8_ASAP7_75t_R_tt) {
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
  lu_table_template (delay_template_9x13) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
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
  cell (INVx8_ASAP7_75t_R) {
    area : 0.1458;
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
      capacitance : 3.93971;
      rise_capacitance : 3.93394;
      fall_capacitance : 3.94549;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 227.034;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x13) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 34.56, 46.08, 69.12, 92.16, 184.32, 368.64");
          values ( \
            "3.83011, 4.12977, 4.61982, 5.48192, 7.09663, 10.1883, 16.2438, 22.2648, 28.2696, 40.273, 52.2756, 100.257, 196.205", \
            "4.84304, 5.24226, 5.94403, 7.11525, 8.94944, 12.0663, 18.1503, 24.1849, 30.1965, 42.2115, 54.2175, 102.181, 198.142", \
            "6.21093, 6.75998, 7.72954, 9.34756, 11.8934, 15.7764, 21.9857, 28.0431, 34.0663, 46.1004, 58.114, 106.124, 202.029", \
            "7.99211, 8.75761, 10.1168, 12.3845, 15.9505, 21.3375, 29.3342, 35.7487, 41.8171, 53.8743, 65.9123, 113.949, 209.93", \
            "10.3645, 11.4002, 13.2542, 16.3878, 21.4209, 29.014, 40.1587, 48.9153, 56.4162, 69.3465, 81.4472, 129.581, 225.608", \
            "12.1107, 13.3391, 15.5472, 19.3135, 25.3855, 34.6927, 48.3323, 58.9662, 68.0438, 83.491, 96.8018, 145.183, 241.259", \
            "13.5345, 14.9291, 17.4307, 21.7023, 28.6159, 39.3122, 55.0601, 67.3497, 77.77, 95.455, 110.564, 160.744, 256.903", \
            "15.8593, 17.519, 20.5043, 25.5995, 33.8815, 46.7622, 66.0628, 81.0814, 93.8601, 115.367, 133.657, 191.422, 288.183", \
            "17.7713, 19.6414, 23.0126, 28.8011, 38.1878, 52.8681, 74.9864, 92.3834, 107.095, 131.974, 152.961, 218.853, 319.323" \
          );
        }
        rise_transition (delay_template_9x13) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 34.56, 46.08, 69.12, 92.16, 184.32, 368.64");
          values ( \
            "2.92367, 3.24629, 3.94832, 5.47546, 8.7135, 15.4449, 29.116, 42.801, 56.4723, 83.8584, 111.189, 220.657, 439.603", \
            "4.32367, 4.74518, 5.42341, 6.69428, 9.62855, 15.9767, 29.2381, 42.7887, 56.4761, 83.8362, 111.235, 220.704, 439.6", \
            "6.0643, 6.6243, 7.6493, 9.44007, 12.3693, 18.1155, 30.6234, 43.6458, 56.9299, 83.92, 111.241, 220.719, 439.716", \
            "8.71144, 9.49907, 10.9045, 13.3266, 17.2789, 23.7257, 35.1686, 47.3883, 59.983, 85.8954, 112.307, 220.716, 439.663", \
            "12.6044, 13.723, 15.7389, 19.1081, 24.5072, 32.9511, 46.251, 57.7046, 69.3532, 93.6814, 118.779, 223.213, 439.634", \
            "15.8365, 17.1412, 19.5649, 23.6817, 30.2637, 40.3659, 55.8783, 68.7509, 80.2594, 103.586, 127.717, 228.924, 441.2", \
            "18.6882, 20.2004, 22.931, 27.5967, 35.1895, 46.7593, 64.2453, 78.5509, 91.2648, 114.431, 137.807, 236.482, 444.943", \
            "23.7699, 25.612, 28.9065, 34.4849, 43.6332, 57.7002, 78.7708, 95.5863, 110.35, 136.305, 159.76, 254.35, 456.48", \
            "28.4132, 30.4786, 34.1918, 40.5527, 50.9742, 67.1298, 91.2123, 110.362, 126.934, 155.739, 181.321, 274.623, 471.802" \
          );
        }
        cell_fall (delay_template_9x13) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 34.56, 46.08, 69.12, 92.16, 184.32, 368.64");
          values ( \
            "3.54674, 3.81988, 4.29033, 5.0388, 6.39175, 8.9698, 14.0228, 19.0486, 24.0622, 34.0802, 44.1123, 84.1905, 164.335", \
            "4.42794, 4.79281, 5.43225, 6.49444, 8.16311, 10.8123, 15.8917, 20.9298, 25.948, 35.9802, 45.9994, 86.0704, 166.227", \
            "5.62159, 6.11993, 6.99111, 8.45281, 10.7543, 14.2577, 19.6455, 24.7031, 29.7303, 39.7763, 49.8055, 89.8962, 169.987", \
            "7.19317, 7.87235, 9.08404, 11.1155, 14.3172, 19.1772, 26.3928, 32.1674, 37.3029, 47.3795, 57.4294, 97.5426, 177.704", \
            "9.22291, 10.1527, 11.824, 14.6311, 19.1209, 25.9284, 35.9647, 43.8496, 50.6356, 62.2982, 72.588, 112.807, 192.995", \
            "10.6234, 11.7581, 13.7692, 17.1697, 22.6022, 30.9184, 43.1375, 52.7268, 60.8963, 74.8692, 86.886, 128.02, 208.251", \
            "11.7105, 13.0063, 15.3116, 19.2001, 25.4299, 34.9753, 49.0808, 60.0953, 69.4954, 85.425, 99.1002, 143.179, 223.552", \
            "13.3525, 14.9105, 17.6914, 22.4023, 29.9344, 41.5105, 58.7319, 72.2147, 83.6439, 103.024, 119.474, 171.685, 254.043", \
            "14.6009, 16.3592, 19.5153, 24.9108, 33.5426, 46.8041, 66.5671, 82.1421, 95.3238, 117.592, 136.528, 196.026, 284.362" \
          );
        }
        fall_transition (delay_template_9x13) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 34.56, 46.08, 69.12, 92.16, 184.32, 368.64");
          values ( \
            "2.4192, 2.66442, 3.21126, 4.40535, 6.94886, 12.2415, 23.0723, 33.9421, 44.7929, 66.5153, 88.2768, 175.239, 349.16", \
            "3.45436, 3.80922, 4.47884, 5.60663, 7.88843, 12.8719, 23.3016, 33.9804, 44.7946, 66.5323, 88.2681, 175.16, 349.108", \
            "4.94935, 5.4086, 6.24683, 7.77148, 10.4268, 15.0319, 24.8269, 35.0597, 45.488, 66.7358, 88.2881, 175.244, 348.889", \
            "7.35416, 7.99023, 9.11397, 11.0773, 14.3788, 19.9361, 29.3928, 38.9697, 48.8678, 69.147, 89.9062, 175.318, 349.183", \
            "11.1459, 12.0117, 13.5868, 16.304, 20.6405, 27.625, 39.0452, 48.8798, 58.2397, 77.3017, 96.9061, 178.697, 349.343", \
            "14.3702, 15.463, 17.3478, 20.5725, 25.8609, 34.0384, 47.0382, 58.1239, 68.2437, 87.0405, 105.984, 185.037, 351.831", \
            "17.2558, 18.5102, 20.7353, 24.4432, 30.4035, 39.7183, 54.1403, 66.2612, 77.2307, 97.1522, 115.893, 193.187, 356.428", \
            "22.5299, 24.0003, 26.7466, 31.289, 38.5193, 49.7111, 66.6537, 80.7028, 93.1686, 115.469, 135.725, 211.424, 369.292", \
            "27.2516, 28.9913, 32.1584, 37.4379, 45.76, 58.5333, 77.8047, 93.357, 107.188, 131.838, 153.714, 231.189, 385.646" \
          );
        }
      }
    }
  }
}
