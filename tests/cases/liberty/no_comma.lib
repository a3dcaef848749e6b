/* Reader case: two values in brackets with no comma between them */
library (no_comma) {
  voltage_map (VDD 1.2);
}
