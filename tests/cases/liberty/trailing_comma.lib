/* Reader case: a list of values that ends in a comma */
library (trailing_comma) {
  voltage_map (VDD, 1.2,);
}
