/* Reader case: a simple attribute without its colon */
library (missing_colon) {
  cell (one) {
    area 2.5;
  }
}
