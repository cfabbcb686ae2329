/* -------------------------------------------------------------------------
 * bithold_hold.lib  constraint tables of the bit for the bit-line check tests
 * ------------------------------------------------------------------------- */

library (bithold_hold) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  default_max_transition : 2.5;
  lu_table_template (bf_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.5");
    index_2 ("0.0186, 0.5");
  }
  lu_table_template (bf_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.5");
  }
  cell (bf_cfgbit) {
    area : 16.0;
    pin (WL) {
      direction : input;
      clock : true;
      max_transition : 2.0;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (bf_pulse) {
          values ("0.091, 0.593");
        }
      }
    }
    pin (BL) {
      direction : input;
      max_transition : 1.0;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (bf_constraint) {
          values ("0.051, 0.052", "0.061, 0.062");
        }
        fall_constraint (bf_constraint) {
          values ("0.071, 0.072", "0.081, 0.082");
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
