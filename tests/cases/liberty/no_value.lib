/* Reader case: a simple attribute without a value */
library (no_value) {
  cell (one) {
    area : ;
  }
}
