/* ----------------------------------------------------------------------------
 * ring_linear.lib  tables linear in slew and load for ring tests
 * ----------------------------------------------------------------------------
 * Slew s in ns, load c in pF, every value a + b s + k c.
 *   lin_inv   cell_rise 0.010 + 0.5 s + 2 c    rise_transition 0.004 + 0.5 s + 4 c
 *             cell_fall 0.008 + 0.25 s + 1 c   fall_transition 0.002 + 0.25 s + 2 c
 *   lin_buf   as lin_inv, with 0.010 added to both delays
 *   lin_grow  delays 0.010 + s, transitions 0.010 + 2 s, so slews grow without bound
 */
library (ring_linear) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (lin) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (lin_inv) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.004;
      fall_capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (lin) {
          values ( \
            "0.017, 0.035", \
            "0.037, 0.055", \
            "0.062, 0.08" \
          );
        }
        rise_transition (lin) {
          values ( \
            "0.013, 0.049", \
            "0.033, 0.069", \
            "0.058, 0.094" \
          );
        }
        cell_fall (lin) {
          values ( \
            "0.0115, 0.0205", \
            "0.0215, 0.0305", \
            "0.034, 0.043" \
          );
        }
        fall_transition (lin) {
          values ( \
            "0.0065, 0.0245", \
            "0.0165, 0.0345", \
            "0.029, 0.047" \
          );
        }
      }
    }
  }
  cell (lin_buf) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.004;
      fall_capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (lin) {
          values ( \
            "0.027, 0.045", \
            "0.047, 0.065", \
            "0.072, 0.09" \
          );
        }
        rise_transition (lin) {
          values ( \
            "0.013, 0.049", \
            "0.033, 0.069", \
            "0.058, 0.094" \
          );
        }
        cell_fall (lin) {
          values ( \
            "0.0215, 0.0305", \
            "0.0315, 0.0405", \
            "0.044, 0.053" \
          );
        }
        fall_transition (lin) {
          values ( \
            "0.0065, 0.0245", \
            "0.0165, 0.0345", \
            "0.029, 0.047" \
          );
        }
      }
    }
  }
  cell (lin_grow) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.004;
      fall_capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (lin) {
          values ( \
            "0.02, 0.02", \
            "0.06, 0.06", \
            "0.11, 0.11" \
          );
        }
        rise_transition (lin) {
          values ( \
            "0.03, 0.03", \
            "0.11, 0.11", \
            "0.21, 0.21" \
          );
        }
        cell_fall (lin) {
          values ( \
            "0.02, 0.02", \
            "0.06, 0.06", \
            "0.11, 0.11" \
          );
        }
        fall_transition (lin) {
          values ( \
            "0.03, 0.03", \
            "0.11, 0.11", \
            "0.21, 0.21" \
          );
        }
      }
    }
  }
}
