/************************************************************************

 hand-made in the form of the kit's stdcell Liberty, for the capacitance
 bench tests

************************************************************************/

library (kit_form) {
  comment : "hand-made";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  default_input_pin_cap : 0.006;
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (garbled_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
      rise_capacitance : 0.00x29;
      fall_capacitance : 0.0029;
    }
  }
}
