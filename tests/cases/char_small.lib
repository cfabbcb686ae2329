/* -------------------------------------------------------------------------
 * char_small.lib  small Liberty table for the reader tests
 * ------------------------------------------------------------------------- */

library (char_small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (case_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.02, 0.06");
  }
  cell (bf_case) {
    area : 2.4;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (case_delay) {
          values ( \
            "1.0, 2.0, 4.0", \
            "3.0, 5.0, 11.0", \
            "4.0, 9.0, 13.0" \
          );
        }
        cell_fall (case_delay) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.5, 0.7", "0.9, 1.5");
        }
      }
    }
  }
}
