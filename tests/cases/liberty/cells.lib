/* Hand-made tables on the kit grid. INV_MB cell_rise is 0.04 + 0.1 row + 0.11 column and cell_fall
   0.01 + 0.02 row + 0.04 column, so every point holds its own value and the rise never equals the fall
   near index_1[1], index_2[1]. PSTR takes them the other way round, SLICE2 A1 -> Y1 adds 0.06. */
library (cells) {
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
          "0.14, 0.25, 0.36, 0.47, 0.58, 0.69, 0.80", \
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
  cell (PSTR) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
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
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.04, 0.15, 0.26, 0.37, 0.48, 0.59, 0.70", \
          "0.14, 0.25, 0.36, 0.47, 0.58, 0.69, 0.80", \
          "0.24, 0.35, 0.46, 0.57, 0.68, 0.79, 0.90", \
          "0.34, 0.45, 0.56, 0.67, 0.78, 0.89, 1.00", \
          "0.44, 0.55, 0.66, 0.77, 0.88, 0.99, 1.10", \
          "0.54, 0.65, 0.76, 0.87, 0.98, 1.09, 1.20", \
          "0.64, 0.75, 0.86, 0.97, 1.08, 1.19, 1.30" \
          );
        }
      }
    }
  }
  cell (SLICE2_PSBBICS_P) {
    pin (A0) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (BP) {
      direction : "input";
      is_analog : true;
      capacitance : 0.01;
    }
    pin (VG) {
      direction : "input";
      is_analog : true;
      capacitance : 0.001;
    }
    pin (Y0) {
      direction : "output";
      function : "!A0";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.04, 0.15, 0.26, 0.37, 0.48, 0.59, 0.70", \
          "0.14, 0.25, 0.36, 0.47, 0.58, 0.69, 0.80", \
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
    pin (Y1) {
      direction : "output";
      function : "!A1";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.10, 0.21, 0.32, 0.43, 0.54, 0.65, 0.76", \
          "0.20, 0.31, 0.42, 0.53, 0.64, 0.75, 0.86", \
          "0.30, 0.41, 0.52, 0.63, 0.74, 0.85, 0.96", \
          "0.40, 0.51, 0.62, 0.73, 0.84, 0.95, 1.06", \
          "0.50, 0.61, 0.72, 0.83, 0.94, 1.05, 1.16", \
          "0.60, 0.71, 0.82, 0.93, 1.04, 1.15, 1.26", \
          "0.70, 0.81, 0.92, 1.03, 1.14, 1.25, 1.36" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.07, 0.11, 0.15, 0.19, 0.23, 0.27, 0.31", \
          "0.09, 0.13, 0.17, 0.21, 0.25, 0.29, 0.33", \
          "0.11, 0.15, 0.19, 0.23, 0.27, 0.31, 0.35", \
          "0.13, 0.17, 0.21, 0.25, 0.29, 0.33, 0.37", \
          "0.15, 0.19, 0.23, 0.27, 0.31, 0.35, 0.39", \
          "0.17, 0.21, 0.25, 0.29, 0.33, 0.37, 0.41", \
          "0.19, 0.23, 0.27, 0.31, 0.35, 0.39, 0.43" \
          );
        }
      }
    }
    pin (SENSE) {
      direction : "output";
    }
    pin (OUT) {
      direction : "output";
    }
  }
}
