/* -------------------------------------------------------------------------
 * disable_tbuf.lib  disable tables of the graded three-state stand-in
 * ------------------------------------------------------------------------- */

library (disable_tbuf) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (bf_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3");
    index_2 ("0.003, 0.3");
  }
  cell (bf_tbuf) {
    area : 10.0;
    pin (OE) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      three_state : "!OE";
      timing () {
        related_pin : "OE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (bf_delay) {
          values ("0.0061, 0.0061", "RISE, RISE");
        }
        cell_fall (bf_delay) {
          values ("0.0125, 0.0125", "FALL, FALL");
        }
      }
    }
  }
}
