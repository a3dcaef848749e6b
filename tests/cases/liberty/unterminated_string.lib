/* Reader case: a string that is not closed on its line */
library (open_string) {
  comment : "no end;
  time_unit : "1ns";
}
