library (peer_charlib) {
  technology : cmos;
  delay_model : table_lookup;
  bus_naming_style : "%s-%d";

  /* Units */
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1Ω";
  leakage_power_unit : "1nW";
  capacitive_load_unit : "1fF";

  /* Table Templates */
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("6.25, 12.5, 25.0");
    index_2 ("1.0, 2.0, 4.0");
  }

  /* NAND2X1_TEST */
  cell (NAND2X1_TEST) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.000500;
    }
    pin (B) {
      direction : input;
      capacitance : 0.000500;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x3) {
          index_1 ("6.25, 12.5, 25.0");
          index_2 ("1.0, 2.0, 4.0");
          values ( \
            "20.000000, 30.000000, 40.000000", \
            "25.000000, 35.000000, 45.000000", \
            "30.000000, 40.000000, 50.000000");
        }
        rise_transition (delay_template_3x3) {
          index_1 ("6.25, 12.5, 25.0");
          index_2 ("1.0, 2.0, 4.0");
          values ( \
            "54.000000, 52.800000, 70.000000", \
            "50.000000, 60.000000, 70.000000", \
            "50.000000, 60.000000, 70.000000");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("6.25, 12.5, 25.0");
          index_2 ("1.0, 2.0, 4.0");
          values ( \
            "105.100000, 104.900000, 12.100000", \
            "11.900000, 40.000000, 40.000000", \
            "40.000000, 40.000000, 40.000000");
        }
        fall_transition (delay_template_3x3) {
          index_1 ("6.25, 12.5, 25.0");
          index_2 ("1.0, 2.0, 4.0");
          values ( \
            "44.000000, 64.800000, 70.000000", \
            "50.000000, 60.000000, 70.000000", \
            "50.000000, 60.000000, 70.000000");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_template_3x3) {
          index_1 ("6.25, 12.5, 25.0");
          index_2 ("1.0, 2.0, 8.0");
          values ( \
            "21.000000, 30.000000, 80.000000", \
            "25.000000, 35.000000, 90.000000", \
            "30.000000, 40.000000, 99.000000");
        }
      }
    }
  }
}
