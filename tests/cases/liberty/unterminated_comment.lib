/* Reader case: a comment that is never closed */
library (open_comment) {
  time_unit : "1ns";
  /* this comment runs to the end of the file
}
