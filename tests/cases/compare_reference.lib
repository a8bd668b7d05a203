/* A library of one cell for the tests of char/compare.tcl, written for
   them: two by two tables whose entries are set apart by the tests. */
library (compare_test) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  lu_table_template (delay_test) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.001, 0.01");
  }
  power_lut_template (energy_test) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.001, 0.01");
  }
  cell (test_1) {
    area : 5.4432;
    cell_leakage_power : 40;
    leakage_power () {
      value : 50;
      when : "A";
    }
    leakage_power () {
      value : 30;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.0025, 0.0035);
      fall_capacitance : 0.003;
      fall_capacitance_range (0.0025, 0.0035);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        cell_rise (delay_test) {
          values ( \
            "0.05, 1", \
            "2, 4" \
          );
        }
        cell_fall (delay_test) {
          values ( \
            "1, 2", \
            "3, 4" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_test) {
          values ( \
            "0.001, 0.002", \
            "0.003, 0.004" \
          );
        }
      }
    }
  }
}
