/* Reader case: a 2 x 3 table with a third row */
library (extra_row) {
  cell (one) {
    pin (Y) {
      timing () {
        cell_rise (grid_2x3) {
          index_1 ("1, 2");
          index_2 ("10, 20, 30");
          values ("0.11, 0.12, 0.13", \
                  "0.21, 0.22, 0.23", \
                  "0.31, 0.32, 0.33");
        }
      }
    }
  }
}
