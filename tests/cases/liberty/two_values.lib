/* Reader case: a table with two values attributes */
library (two_values) {
  cell (one) {
    pin (Y) {
      timing () {
        cell_rise (one_row) {
          index_1 ("1, 2");
          values ("0.1, 0.2");
          values ("0.3, 0.4");
        }
      }
    }
  }
}
