/* Hand-written test case for the shipped-Liberty reader: the colon after nom_voltage is missing. */
library (shipped_garbled_header) {
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  nom_voltage 0.7;
  cell (CASEINV_ASAP7_75t_R) {
    pin (A) {
      direction : input;
    }
  }
}
