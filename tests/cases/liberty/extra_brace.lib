/* Reader case: one closing brace too many */
library (extra) {
  cell (one) {
    area : 1;
  }
}
}
