/* Small bf library for tests/test_compare.py. The values are chosen so that
   the common point (0.0186 ns, 0.006 pF) falls inside the second slew interval
   and the first load interval, and the result can be worked out on paper. */
library (compare_bf) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (bf_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.015, 0.025");
    index_2 ("0.002, 0.010, 0.020");
  }
  power_lut_template (bf_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.015, 0.025");
    index_2 ("0.002, 0.010, 0.020");
  }
  cell (bf_inv_1) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (bf_delay) {
          values ( \
            "0.900, 0.900, 0.900", \
            "0.100, 0.200, 0.900", \
            "0.300, 0.600, 0.900" \
          );
        }
        cell_fall (bf_delay) {
          values ( \
            "0.900, 0.900, 0.900", \
            "0.050, 0.070, 0.900", \
            "0.090, 0.150, 0.900" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bf_energy) {
          values ( \
            "0.000, 0.000, 0.000", \
            "0.002, 0.004, 0.000", \
            "0.006, 0.010, 0.000" \
          );
        }
        fall_power (bf_energy) {
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
      }
    }
  }
  cell (bf_dlyasym) {
    area : 62.8992;
    pin (A) {
      direction : input;
      capacitance : 0.009;
    }
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (bf_delay) {
          values ( \
            "0.900, 0.900, 0.900", \
            "0.400, 0.500, 0.900", \
            "0.600, 0.800, 0.900" \
          );
        }
        cell_fall (bf_delay) {
          values ( \
            "0.900, 0.900, 0.900", \
            "0.100, 0.120, 0.900", \
            "0.140, 0.200, 0.900" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bf_energy) {
          values ( \
            "0, 0, 0", \
            "0, 0, 0", \
            "0, 0, 0" \
          );
        }
        fall_power (bf_energy) {
          values ( \
            "0.000, 0.000, 0.000", \
            "0.002, 0.004, 0.000", \
            "0.006, 0.010, 0.000" \
          );
        }
      }
    }
  }
  cell (bf_tap) {
    area : 7.2576;
  }
  cell (bf_fill_1) {
    area : 2.4192;
  }
}
