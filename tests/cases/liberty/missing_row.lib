/* Reader case: a 2 x 3 table with one row */
library (missing_row) {
  cell (one) {
    pin (Y) {
      timing () {
        cell_rise (grid_2x3) {
          index_1 ("1, 2");
          index_2 ("10, 20, 30");
          values ("0.11, 0.12, 0.13");
        }
      }
    }
  }
}
