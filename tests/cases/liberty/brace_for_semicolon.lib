/* Reader case: a simple attribute closed by a brace instead of a semicolon */
library (brace_for_semicolon) {
  cell (one) {
    area : 2.5 }
}
