library (char_grid) {
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 6, 20");
    index_2 ("0.001, 0.005, 0.3");
  }
  cell (char_buffer) {
    area : 10;
    is_level_shifter : true;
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
            "1.11, 1.12, 1.13", \
            "1.21, 1.22, 1.23", \
            "1.31, 1.32, 1.33" \
          );
        }
        cell_