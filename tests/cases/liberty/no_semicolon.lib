/* Reader case: the file ends in a simple attribute */
library (no_semicolon) {
  time_unit : "1ns"
