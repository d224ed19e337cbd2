library (peer_ours) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  voltage_unit : "1V";
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell (NAND2x1_TEST) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "20, 30, 40", \
            "25, 35, 45", \
            "30, 40, 50" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "50, 60, 70", \
            "50, 60, 70", \
            "50, 60, 70" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "100, 100, 10", \
            "10, 40, 40", \
            "40, 40, 40" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "50, 60, 70", \
            "50, 60, 70", \
            "50, 60, 70" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "20, 30, 40", \
            "25, 35, 45", \
            "30, 40, 50" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "20, 30, 40", \
            "25, 35, 45", \
            "30, 40, 50" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2, 4");
          values ( \
            "20, 30, 40", \
            "25, 35, 45", \
            "30, 40, 50" \
          );
        }
      }
    }
  }
}
