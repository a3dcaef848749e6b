/* Reader case: an index given as two quoted lists */
library (two_index_lists) {
  cell (one) {
    pin (Y) {
      timing () {
        cell_rise (grid_2x1) {
          index_1 ("1", "2");
          values ("0.1", "0.2");
        }
      }
    }
  }
}
