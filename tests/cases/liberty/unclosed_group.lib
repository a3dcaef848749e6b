/* Reader case: the cell group is never closed, nor the library */
library (unclosed) {
  time_unit : "1ns";
  cell (open) {
    area : 1;
