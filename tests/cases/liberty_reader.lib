/* reader case: comments, continuations,
   optional semicolons and bus ranges */
library (case_reader) {
  delay_model : table_lookup ;
  time_unit : "1ns";
  capacitive_load_unit (1, \
    "pf");
  define(case_attribute, cell, string);
  revision : 2.5
  type (bus4) { base_type : array; data_type : bit; bit_width : 4; bit_from : 3; bit_to : 0; }
  lu_table_template (grid_2_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }lu_table_template (grid_1) { variable_1 : input_net_transition; index_1 ("1, 2"); }

  cell (case_inv)
  {
    area : 2.5;
    case_attribute : "kept";
    pin (A) { direction : input; max_transition : 1.2; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_fall (grid_2_2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.2");
          values ("0.01, 0.02", \
                  "0.1, 0.2");
        }
        cell_rise (grid_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, \
0.1");
          values ("0.02, 0.03", \
                  "0.2, 0.3");
        }
      }
    }
  }

  cell (case_bus) {
    bus (D) {
      bus_type : bus4;
      direction : input;
      pin (D[3:0]) { capacitance : 0.001; }
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "D[0]";
        cell_rise (grid_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.03", "0.2, 0.3");
        }
      }
    }
  }
}
