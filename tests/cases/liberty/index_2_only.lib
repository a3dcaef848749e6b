/* Reader case: a table with index_2 and no index_1 */
library (index_2_only) {
  cell (one) {
    pin (Y) {
      timing () {
        cell_rise (no_template) {
          index_2 ("1, 2");
          values ("0.1, 0.2");
        }
      }
    }
  }
}
