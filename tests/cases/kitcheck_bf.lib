/* Small bf library for tests/test_kitcheck.py. The common point (0.0186 ns,
   0.006 pF) lies halfway along both axes of the grid, so every figure is the
   mean of its four table values. */
library (kitcheck_bf) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (bf_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0086, 0.0286");
    index_2 ("0.004, 0.008");
  }
  power_lut_template (bf_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0086, 0.0286");
    index_2 ("0.004, 0.008");
  }
  cell (bf_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0030;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (bf_delay) {
          values ("0.040, 0.050", "0.050, 0.060");
        }
        cell_fall (bf_delay) {
          values ("0.030, 0.040", "0.040, 0.050");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bf_energy) {
          values ("0.002, 0.002", "0.002, 0.002");
        }
        fall_power (bf_energy) {
          values ("0.001, 0.001", "0.001, 0.001");
        }
      }
    }
  }
  cell (bf_dlyasym) {
    pin (A) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (bf_delay) {
          values ("0.280, 0.300", "0.300, 0.320");
        }
        cell_fall (bf_delay) {
          values ("0.090, 0.100", "0.100, 0.110");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (bf_energy) {
          values ("0.010, 0.010", "0.010, 0.010");
        }
        fall_power (bf_energy) {
          values ("0.010, 0.010", "0.010, 0.010");
        }
      }
    }
  }
  cell (bf_tbuf) {
    pin (A) {
      direction : input;
      capacitance : 0.0027;
    }
    pin (OE) {
      direction : input;
      capacitance : 0.0040;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "!OE";
      capacitance : 0.0020;
    }
  }
  cell (bf_tap) {
  }
  cell (bf_fill_1) {
  }
}
