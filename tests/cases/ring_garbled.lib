/* ----------------------------------------------------------------------------
 * ring_garbled.lib  ring_linear.lib cut off inside a table row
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
            "0.037, 0.0