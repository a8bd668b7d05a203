library (escal_typ_1p20V_25C) {
  comment : "hand-made for the capacitance bench tests";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.001, 0.003");
  }
  cell (tap_1) {
    area : 1.8144;
    dont_touch : true;
    dont_use : true;
    is_physical_only : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (inv_1) {
    area : 5.4432;
    cell_footprint : inv;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00x3;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
      max_transition : 50;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.02, 0.04", \
            "0.05, 0.07" \
          );
        }
      }
    }
  }
  cell (no_input_1) {
    area : 1.9;
    pin (Y) {
      direction : output;
      function : "1";
    }
  }
  cell (two_input_1) {
    area : 7.3;
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
  cell (no_fall_1) {
    area : 5.4;
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
