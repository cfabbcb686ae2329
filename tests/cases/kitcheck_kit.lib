/* Small kit library for tests/test_kitcheck.py. The common slew is the first
   slew of the grid and the common load lies halfway between its two loads, so
   every figure is the mean of the first row. The second row is far off, so
   that a read along the wrong axis shows. */
library (kitcheck_kit) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (kit_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.011");
  }
  power_lut_template (kit_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.011");
  }
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kit_delay) {
          values ("0.045, 0.055", "9.000, 9.000");
        }
        cell_fall (kit_delay) {
          values ("0.035, 0.045", "9.000, 9.000");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kit_energy) {
          values ("0.002, 0.002", "0.002, 0.002");
        }
        fall_power (kit_energy) {
          values ("0.001, 0.001", "0.001, 0.001");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0030;
    }
  }
  cell (sg13g2_dlygate4sd3_1) {
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kit_delay) {
          values ("0.380, 0.420", "9.000, 9.000");
        }
        cell_fall (kit_delay) {
          values ("0.390, 0.410", "9.000, 9.000");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kit_energy) {
          values ("0.010, 0.010", "0.010, 0.010");
        }
        fall_power (kit_energy) {
          values ("0.010, 0.010", "0.010, 0.010");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0015;
    }
  }
  cell (sg13g2_ebufn_2) {
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0060;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0026;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.0060;
    }
  }
  cell (sg13g2_fill_1) {
  }
}
