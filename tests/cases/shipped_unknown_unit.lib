/* Hand-written test case for the shipped-Liberty reader: time_unit is not a Liberty unit. */
library (shipped_unknown_unit) {
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  time_unit : "1fortnight";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  default_max_transition : 320;
  cell (CASEINV_ASAP7_75t_R) {
    pin (A) {
      direction : input;
    }
  }
}
