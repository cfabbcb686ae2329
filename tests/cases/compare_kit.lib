/* Small kit library for tests/test_compare.py. Its template lists the load
   first and the slew second, as Liberty allows, and its grid differs from the
   bf grid. */
library (compare_kit) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.011");
    index_2 ("0.0086, 0.0486");
  }
  power_lut_template (energy_load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("0.001, 0.011");
    index_2 ("0.0086, 0.0486");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (load_by_slew) {
          index_1 ("0.001, 0.011");
          index_2 ("0.0086, 0.0486");
          values ( \
            "0.020, 0.060", \
            "0.040, 0.120" \
          );
        }
        cell_fall (load_by_slew) {
          index_1 ("0.001, 0.011");
          index_2 ("0.0086, 0.0486");
          values ( \
            "0.010, 0.030", \
            "0.030, 0.070" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_load_by_slew) {
          values ( \
            "0.001, 0.001", \
            "0.001, 0.001" \
          );
        }
        fall_power (energy_load_by_slew) {
          values ( \
            "0.002, 0.002", \
            "0.002, 0.002" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
    }
  }
  cell (sg13g2_dlygate4sd3_1) {
    area : 16.3296;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (load_by_slew) {
          values ( \
            "0.300, 0.340", \
            "0.320, 0.400" \
          );
        }
        cell_fall (load_by_slew) {
          values ( \
            "0.200, 0.220", \
            "0.240, 0.300" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_load_by_slew) {
          values ( \
            "0.010, 0.010", \
            "0.010, 0.010" \
          );
        }
        fall_power (energy_load_by_slew) {
          values ( \
            "0.012, 0.012", \
            "0.012, 0.012" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0015;
    }
  }
  cell (sg13g2_fill_1) {
    area : 1.8144;
  }
}
