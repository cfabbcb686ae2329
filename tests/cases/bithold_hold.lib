/* -------------------------------------------------------------------------
 * bithold_hold.lib  bit-line constraint tables for the hold check tests
 * ------------------------------------------------------------------------- */

library (bithold_hold) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (bf_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.5");
    index_2 ("0.0186, 0.5");
  }
  cell (bf_cfgbit) {
    area : 16.0;
    pin (WL) {
      direction : input;
      clock : true;
    }
    pin (BL) {
      direction : input;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (bf_constraint) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        fall_constraint (bf_constraint) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
      }
      timing () {
        related_pin : "WL";
        timing_type : hold_falling;
        rise_constraint (bf_constraint) {
          values ("-0.011, -0.012", "-0.021, -0.022");
        }
        fall_constraint (bf_constraint) {
          values ("-0.031, -0.032", "-0.041, -0.042");
        }
      }
    }
  }
}
