library (midpoint_grid) {
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4");
    index_2 ("0.01, 0.03, 0.09");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4");
    index_2 ("0.01, 0.03, 0.09");
  }
  cell (grid_cell) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "1, 1.4, 2.2", \
            "2, 2.6, 3.8", \
            "4, 4.9, 6.5" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.2, 0.5, 1.3", \
            "0.3, 0.6, 1.4", \
            "0.5, 0.8, 1.7" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "3, 3.5, 4.7", \
            "3.6, 4.2, 5.5", \
            "4.5, 5.2, 6.8" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.4, 0.9, 2.1", \
            "0.5, 1, 2.2", \
            "0.7, 1.2, 2.5" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          values ( \
            "0.02, 0.019, 0.018", \
            "0.022, 0.021, 0.02", \
            "0.03, 0.028, 0.026" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "0.04, 0.038, 0.035", \
            "0.041, 0.039, 0.036", \
            "0.044, 0.042, 0.039" \
          );
        }
      }
    }
  }
}
