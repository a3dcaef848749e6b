/* Reader case: a one-dimensional table with 5 values for an index of 4 */
library (one_row_long) {
  cell (one) {
    pin (Y) {
      internal_power () {
        rise_power (one_row) {
          index_1 ("1, 2, 3, 4");
          values ("0.1, 0.2, 0.3, 0.4, 0.5");
        }
      }
    }
  }
}
