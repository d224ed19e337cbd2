/* Hand-written test input for the mapping check, not characterised data. */
library (DFFHQNx1_ASAP7_75t_R) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 1;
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
      capacitance : 1;
    }
    pin (D) {
      direction : input;
      capacitance : 1;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
}
