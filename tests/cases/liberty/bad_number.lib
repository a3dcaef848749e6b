/* Reader case: a value that is not a number */
library (bad_number) {
  cell (one) {
    pin (Y) {
      timing () {
        cell_rise (scalar) {
          values ("0.2x");
        }
      }
    }
  }
}
