/* INV_MB with a negative cell_rise at the table point */
library (inv_mb) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (INV_MB) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.04, 0.15, 0.26, 0.37, 0.48, 0.59, 0.70", \
          "0.14, -0.01, 0.36, 0.47, 0.58, 0.69, 0.80", \
          "0.24, 0.35, 0.46, 0.57, 0.68, 0.79, 0.90", \
          "0.34, 0.45, 0.56, 0.67, 0.78, 0.89, 1.00", \
          "0.44, 0.55, 0.66, 0.77, 0.88, 0.99, 1.10", \
          "0.54, 0.65, 0.76, 0.87, 0.98, 1.09, 1.20", \
          "0.64, 0.75, 0.86, 0.97, 1.08, 1.19, 1.30" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01, 0.05, 0.09, 0.13, 0.17, 0.21, 0.25", \
          "0.03, 0.07, 0.11, 0.15, 0.19, 0.23, 0.27", \
          "0.05, 0.09, 0.13, 0.17, 0.21, 0.25, 0.29", \
          "0.07, 0.11, 0.15, 0.19, 0.23, 0.27, 0.31", \
          "0.09, 0.13, 0.17, 0.21, 0.25, 0.29, 0.33", \
          "0.11, 0.15, 0.19, 0.23, 0.27, 0.31, 0.35", \
          "0.13, 0.17, 0.21, 0.25, 0.29, 0.33, 0.37" \
          );
        }
      }
    }
  }
}
