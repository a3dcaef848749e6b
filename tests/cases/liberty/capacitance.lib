/* Reader case: a pin capacitance that is not a number, and a pin with none */
library (capacitance) {
  cell (one) {
    pin (A) {
      direction : input;
      capacitance : 3fF;
    }
    pin (B) {
      direction : input;
    }
  }
}
