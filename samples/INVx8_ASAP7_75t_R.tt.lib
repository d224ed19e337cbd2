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
      capacitance : 3.94099;
      rise_capacitance : 3.93522;
      fall_capacitance : 3.94675;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 227.273;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x13) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 34.56, 46.08, 69.12, 92.16, 184.32, 368.64");
          values ( \
            "3.83255, 4.13084, 4.61964, 5.48106, 7.09556, 10.1869, 16.2417, 22.2581, 28.2636, 40.2627, 52.256, 100.215, 196.119", \
            "4.84405, 5.24245, 5.94617, 7.11577, 8.94865, 12.0647, 18.1493, 24.18, 30.1938, 42.2013, 54.2002, 102.165, 198.073", \
            "6.2123, 6.76086, 7.73164, 9.34813, 11.8936, 15.7762, 21.9844, 28.039, 34.0672, 46.0919, 58.0996, 106.081, 201.993", \
            "7.9939, 8.75947, 10.119, 12.3856, 15.9514, 21.3393, 29.3342, 35.7447, 41.8082, 53.8708, 65.8988, 113.914, 209.843", \
            "10.3676, 11.4036, 13.2554, 16.3915, 21.4246, 29.0172, 40.1643, 48.9168, 56.4171, 69.3483, 81.4474, 129.561, 225.542", \
            "12.1122, 13.3393, 15.5505, 19.3161, 25.3885, 34.6997, 48.3381, 58.9715, 68.0486, 83.4937, 96.8043, 145.168, 241.223", \
            "13.5397, 14.9354, 17.4326, 21.7055, 28.619, 39.321, 55.066, 67.3608, 77.7746, 95.4605, 110.568, 160.721, 256.887", \
            "15.8676, 17.5234, 20.5073, 25.6004, 33.8884, 46.773, 66.0723, 81.0945, 93.8756, 115.378, 133.667, 191.427, 288.137", \
            "17.7761, 19.6486, 23.0192, 28.8001, 38.1905, 52.8725, 75.0055, 92.4033, 107.119, 131.985, 152.98, 218.861, 319.268" \
          );
        }
        rise_transition (delay_template_9x13) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 34.56, 46.08, 69.12, 92.16, 184.32, 368.64");
          values ( \
            "2.92378, 3.24562, 3.94749, 5.47152, 8.71015, 15.4443, 29.1066, 42.785, 56.4661, 83.8294, 111.193, 220.654, 439.577", \
            "4.32838, 4.74113, 5.42128, 6.68946, 9.62161, 15.9643, 29.2259, 42.7904, 56.4658, 83.8287, 111.193, 220.655, 439.58", \
            "6.05746, 6.61319, 7.63875, 9.42824, 12.3535, 18.0958, 30.6002, 43.6226, 56.9026, 83.8846, 111.193, 220.654, 439.582", \
            "8.6938, 9.47683, 10.8877, 13.3107, 17.2624, 23.704, 35.1522, 47.3465, 59.9448, 85.8439, 112.289, 220.654, 439.581", \
            "12.5765, 13.7037, 15.714, 19.0878, 24.4803, 32.911, 46.1869, 57.6181, 69.3126, 93.607, 118.69, 223.094, 439.582", \
            "15.8068, 17.1299, 19.5345, 23.6497, 30.2164, 40.3214, 55.8171, 68.6822, 80.2333, 103.499, 127.595, 228.783, 441.02", \
            "18.6492, 20.1803, 22.9013, 27.569, 35.1523, 46.6988, 64.1932, 78.4908, 91.1837, 114.295, 137.677, 236.211, 444.711", \
            "23.7237, 25.571, 28.8314, 34.456, 43.5596, 57.6516, 78.6352, 95.4653, 110.222, 136.185, 159.488, 254.184, 456.258", \
            "28.3377, 30.438, 34.1649, 40.5505, 50.8795, 67.047, 91.063, 110.18, 126.741, 155.64, 181.199, 274.42, 471.268" \
          );
        }
        cell_fall (delay_template_9x13) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 34.56, 46.08, 69.12, 92.16, 184.32, 368.64");
          values ( \
            "3.5467, 3.8199, 4.29033, 5.03752, 6.39086, 8.96826, 14.0201, 19.0427, 24.0576, 34.0787, 44.0955, 84.152, 164.255", \
            "4.42839, 4.79314, 5.43284, 6.4949, 8.16328, 10.8118, 15.8895, 20.9234, 25.9439, 35.9712, 45.9918, 86.052, 166.157", \
            "5.62327, 6.12069, 6.99301, 8.45499, 10.756, 14.2586, 19.643, 24.6991, 29.7319, 39.7715, 49.7977, 89.8682, 169.975", \
            "7.19424, 7.87534, 9.08762, 11.1192, 14.321, 19.1815, 26.3963, 32.1683, 37.2948, 47.3721, 57.415, 97.5071, 177.624", \
            "9.22219, 10.1583, 11.8296, 14.6359, 19.1273, 25.934, 35.9706, 43.8594, 50.6398, 62.3002, 72.5913, 112.781, 192.927", \
            "10.631, 11.7613, 13.7719, 17.1752, 22.6066, 30.9288, 43.1518, 52.7418, 60.9132, 74.8733, 86.8923, 128.019, 208.225", \
            "11.715, 13.0099, 15.3159, 19.2026, 25.4369, 34.9812, 49.0876, 60.1107, 69.5092, 85.4441, 99.1056, 143.181, 223.509", \
            "13.3629, 14.9191, 17.6989, 22.408, 29.947, 41.5194, 58.754, 72.2235, 83.6548, 103.036, 119.499, 171.704, 254.015", \
            "14.6074, 16.3631, 19.5297, 24.9092, 33.5468, 46.825, 66.5913, 82.1605, 95.3521, 117.623, 136.565, 196.04, 284.356" \
          );
        }
        fall_transition (delay_template_9x13) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 34.56, 46.08, 69.12, 92.16, 184.32, 368.64");
          values ( \
            "2.41552, 2.66232, 3.20814, 4.4013, 6.94617, 12.2361, 23.0634, 33.9214, 44.782, 66.5064, 88.2316, 175.131, 348.932", \
            "3.45025, 3.80289, 4.47506, 5.59653, 7.88684, 12.8618, 23.2827, 33.9595, 44.7842, 66.5059, 88.2312, 175.129, 348.933", \
            "4.93109, 5.39405, 6.24108, 7.75565, 10.4068, 15.0191, 24.8119, 35.0242, 45.4521, 66.6907, 88.2394, 175.131, 348.934", \
            "7.33178, 7.96704, 9.09338, 11.0558, 14.3535, 19.9011, 29.3743, 38.9477, 48.7992, 69.0793, 89.8314, 175.182, 348.936", \
            "11.1153, 11.9998, 13.5767, 16.264, 20.5959, 27.5959, 38.9674, 48.8372, 58.1435, 77.217, 96.8235, 178.612, 349.089", \
            "14.3475, 15.4229, 17.321, 20.553, 25.7907, 33.9822, 46.9751, 58.0474, 68.1299, 86.924, 105.876, 184.984, 351.573", \
            "17.2332, 18.4744, 20.6931, 24.3786, 30.3646, 39.6404, 54.082, 66.1985, 77.1367, 97.016, 115.696, 192.902, 356.194", \
            "22.4653, 23.9735, 26.6993, 31.2223, 38.4336, 49.632, 66.598, 80.5809, 93.0186, 115.319, 135.58, 211.154, 369.096", \
            "27.2197, 28.9897, 32.12, 37.3559, 45.6721, 58.3848, 77.6947, 93.2907, 107.068, 131.523, 153.518, 230.85, 385.07" \
          );
        }
      }
    }
  }
}
