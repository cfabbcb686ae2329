/* Truncated bf library for tests/test_compare.py. */
library (compare_garbled) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (bf_inv_1) {
    area : 7.2576;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (bf_delay) {
          values ( \
            "0.900, 0.900, 0.900", \
            "0.100, 0.2
