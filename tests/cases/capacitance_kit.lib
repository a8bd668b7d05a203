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
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_footprint : "inv";
    cell_leakage_power : 63.0032;
    leakage_power () {
      value : 82.469;
      when : "A&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0205647, 0.0848969", \
            "0.0398334, 0.127379" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00286745;
      rise_capacitance : 0.00286745;
      rise_capacitance_range (0.00257641, 0.00326597);
      fall_capacitance : 0.00286745;
      fall_capacitance_range (0.00257013, 0.00324525);
    }
  }
  cell (positive_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
      rise_capacitance : 0.0028;
      fall_capacitance : 0.0031;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
  }
  cell (negative_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0034;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
  }
  cell (two_input_1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0029;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0029;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0029;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
    }
  }
  cell (no_input_1) {
    area : 1.8144;
    pin (Y) {
      direction : "output";
      function : "0";
    }
  }
  cell (no_rise_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
      fall_capacitance : 0.0029;
    }
  }
}
