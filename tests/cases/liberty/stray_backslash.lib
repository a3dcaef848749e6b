/* Reader case: a backslash that does not end its line */
library (stray_backslash) {
  cell (one) {
    area : 2.5 \ ;
  }
}
