/* Every unit and nom_process are in the header. nom_voltage stands only after the first cell, where the header ends. */
library (header_no_nom_voltage) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  cell (EMPTY) {
    area : 1;
  }
  nom_voltage : 0.7;
}
