/* Reader case: comments, line continuations, a table that takes its indexes from its template,
   one-dimensional and scalar tables, quoted and shared pin names */
library (features) {
  /* a comment
     over two lines */
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf)
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  comment : "braces { } and : ; inside a string";
  lu_table_template (grid_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("10, 20, 30");
  }
  cell (wide) {
    area : 2.5;
    pin ("A", B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!(A & \
B)";
      timing () {
        related_pin : "A";
        cell_rise (grid_2x3) {
          index_1 ("1, 2");
          index_2 ("10, 20, 30");
          values ("0.11, 0.12, 0.13", \
                  "0.21, 0.22, 0.23");
        }
        cell_fall (grid_2x3) {
          values ( \
            "1.11, 1.12, 1.13", \
            "1.21, 1.22, 1.23" \
          );
        }
        rise_transition (scalar) {
          values ("0.5");
        }
        fall_transition (one_row) {
          index_1 ("1, 2, 3, 4");
          values ("0.1, 0.2, 0.3, 0.4");
        }
      }
    }
  }
}
