/* Reader case: the file ends inside brackets */
library (open_bracket) {
  voltage_map (VDD, 1.2
